PYTHON ?= python3
SIGNOFF ?= signoff
BUILD := build
CORNER ?= tt
SWEEP_SEEDS ?= 1-16
SWEEP_CORNERS ?= tt ss_hot ff_cold
SWEEPS := $(BUILD)/sweeps
SWEEP_PART ?=

LOGIC_SOURCES := $(sort $(wildcard rtl/*.sv))

.PHONY: all setup model logic test test-model test-logic test-benches timing-estimate signoff loop plot plots sweeps sweep-tdc \
	sweep-dco sweep-doc clean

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
	$(PYTHON) tests/benches/test_mismatch_sweeps.py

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

# sixteen mismatch seeds of the tdc and dco benches at every corner, one corner at a time with two
# ngspice runs; signoff's verdict is ignored because rows already known to fail would stop the
# sweep, and the generator fails on any seed that left no figures. SWEEP_PART=2 SWEEP_SEEDS=...
# reruns some seeds beside the first run, and the generator merges the two.
sweeps: all
	$(MAKE) sweep-tdc
	$(MAKE) sweep-dco
	$(MAKE) sweep-doc

sweep-tdc sweep-dco: sweep-%: all
	mkdir -p $(SWEEPS)
	for corner in $(SWEEP_CORNERS); do \
		run=$(SWEEPS)/$*_$${corner}$(if $(SWEEP_PART),_part$(SWEEP_PART)); \
		git describe --always --dirty --abbrev=12 > $$run.commit; \
		echo "$(SWEEP_SEEDS)" > $$run.seeds; \
		ROVIC_SEEDS=$(SWEEP_SEEDS) TDC_WORKERS=2 DAC_WORKERS=2 $(SIGNOFF) sim -j 1 signoff/sweeps.toml $* \
			--corner $$corner --out $$run || true; \
	done

sweep-doc:
	$(PYTHON) scripts/mismatch_sweeps.py --seeds $(SWEEP_SEEDS) $(SWEEPS) doc/mismatch_sweeps.rst

clean:
	rm -rf $(BUILD)
