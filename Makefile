PYTHON ?= python3
SIGNOFF ?= signoff
BUILD := build
CORNER ?= tt

LOGIC_SOURCES := $(sort $(wildcard rtl/*.sv))

.PHONY: all setup model logic test test-model test-logic test-benches timing-estimate signoff loop plot plots wire-loads clean

all: setup model logic

setup:
	PYTHON=$(PYTHON) scripts/setup.sh

model:
	$(MAKE) -C model all

logic: $(BUILD)/logic/rovic_logic.vvp

$(BUILD)/logic/rovic_logic.vvp: $(LOGIC_SOURCES)
	mkdir -p $(@D)
	iverilog -g2012 -Wall -o $@ -s rovic_logic $(LOGIC_SOURCES)

test: all test-model test-logic test-benches signoff

test-model:
	$(MAKE) -C model test

# arithmetic of the bench scripts
test-benches:
	$(PYTHON) tests/fit/test_fit.py
	$(PYTHON) tests/benches/test_dco_dac.py
	$(PYTHON) tests/benches/test_tdc_bench.py
	$(PYTHON) tests/benches/test_loop.py
	$(PYTHON) tests/benches/test_wire_loads.py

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
	$(PYTHON) doc/plots/lock_transient.py $(BUILD)/signoff doc/lock_transient.png

# every plot generator, from the figures of the last signoff run
plots: setup
	mkdir -p $(BUILD)/plots
	$(PYTHON) doc/plots/lock_transient.py $(BUILD)/signoff/rovic $(BUILD)/plots/lock_transient.png
	$(PYTHON) doc/plots/tuning_curves.py $(BUILD)/signoff/rovic $(BUILD)/plots/tuning_curves.png
	$(PYTHON) doc/plots/phase_noise.py $(BUILD)/signoff/rovic $(BUILD)/plots/phase_noise.png

# every row again with doubled wire loads, against the single-load run that make signoff leaves;
# a FAIL verdict is a finding for the table, a configuration error is not
WIRE_SINGLE ?= $(BUILD)/signoff/rovic/spec/values.csv
WIRE_DOUBLE := $(BUILD)/signoff/rovic_wire_double
wire-loads: all
	test -s $(WIRE_SINGLE)
	$(SIGNOFF) run signoff/rovic.toml -D wire=double --out $(WIRE_DOUBLE); test $$? -le 1
	$(PYTHON) scripts/wire_loads.py --single $(WIRE_SINGLE) --double $(WIRE_DOUBLE)/spec/values.csv \
		--output doc/wire_loads_table.rst

clean:
	rm -rf $(BUILD)
