PYTHON ?= python3
SIGNOFF ?= signoff
BUILD := build
CORNER ?= tt

LOGIC_SOURCES := $(sort $(wildcard rtl/*.sv))

.PHONY: all model logic test test-model test-logic timing-estimate signoff loop plot clean

all: model logic

model:
	$(MAKE) -C model all

logic: $(BUILD)/logic/rovic_logic.vvp

$(BUILD)/logic/rovic_logic.vvp: $(LOGIC_SOURCES)
	mkdir -p $(@D)
	iverilog -g2012 -Wall -o $@ -s rovic_logic $(LOGIC_SOURCES)

test: all test-model test-logic signoff

test-model:
	$(MAKE) -C model test

test-logic:
	tests/logic/run.sh $(BUILD)/logic

# synthesis to the slow ASAP7 library and OpenSTA on the half-cycle path, no placement
timing-estimate:
	flow/estimate.sh $(BUILD)/estimate

signoff:
	$(SIGNOFF) run signoff/rovic.toml

# closed loop at one corner, then its plot; STANDIN=all or a list of blocks runs behavioural stand-ins
loop: all
	ROVIC_STANDIN="$(STANDIN)" $(SIGNOFF) sim signoff/rovic.toml loop --corner $(CORNER)
	$(MAKE) plot

plot:
	$(PYTHON) doc/plots/lock_transient.py $(BUILD)/signoff/rovic doc/lock_transient.png

clean:
	rm -rf $(BUILD)
