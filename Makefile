PYTHON ?= python3
PYTHON_EXE ?= /opt/eda/bin/python3
SIGNOFF ?= signoff
BUILD := build
CORNER ?= tt
SWEEP_SEEDS ?= 1-16
SWEEP_CORNERS ?= tt ss_hot ff_cold
SWEEPS := $(BUILD)/sweeps
SWEEP_PART ?=

LOGIC_SOURCES := $(sort $(wildcard rtl/*.sv))

.PHONY: all setup model logic test test-model test-logic test-benches flow timing-estimate signoff loop plot plots wire-loads area clean \
	crossings crossings-decks crossings-corners crossings-tdc crossings-model crossings-dco crossings-doc \
	sweeps sweep-tdc sweep-dco sweep-doc power-blocks hold-state hold-leakage convergence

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
	$(PYTHON) tests/benches/test_crossings.py
	$(PYTHON) tests/benches/test_mismatch_sweeps.py
	$(PYTHON) tests/benches/test_flow_figures.py
	$(PYTHON) tests/benches/test_area_report.py
	$(PYTHON) tests/benches/test_convergence.py

test-logic:
	tests/logic/run.sh $(BUILD)/logic

# the logic through the stock OpenROAD flow and its sign-off timing, as the flow bench runs it
flow:
	sh flow/run.sh $(BUILD)/flow

# synthesis to the slow ASAP7 library and OpenSTA on the half-cycle path, no placement
timing-estimate:
	flow/estimate.sh $(BUILD)/estimate

# The sign-off starts its jobs in the order of the rows, so the dco, tdc and model benches come
# before the closed loop, the longest bench. Twelve slots start all four at once. The whole sign-off
# runs at a lower priority and the loop and model benches, whose block fits the loop shares, take
# back the normal one where the user may raise a priority, so the loop keeps its cores.
SIGNOFF_JOBS ?= 12
signoff:
	nice -n 10 $(SIGNOFF) run -j $(SIGNOFF_JOBS) signoff/rovic.toml

# closed loop at one corner, then its plot; STANDIN=all or a list of blocks runs behavioural stand-ins
loop: all
	ROVIC_STANDIN="$(STANDIN)" SIGNOFF="$(SIGNOFF)" scripts/loop_follow.sh $(CORNER)
	$(MAKE) plot

# the plot of make loop goes under build/, beside the runs it shows; the committed plot is taken from a CI run
plot:
	mkdir -p $(BUILD)/plots
	$(PYTHON) doc/plots/lock_transient.py $(BUILD)/signoff $(BUILD)/plots/lock_transient_loop.png

# every plot generator, from the figures of the last signoff run
plots: setup
	mkdir -p $(BUILD)/plots
	$(PYTHON) doc/plots/lock_transient.py $(BUILD)/signoff/rovic $(BUILD)/plots/lock_transient.png
	$(PYTHON) doc/plots/tuning_curves.py $(BUILD)/signoff/rovic $(BUILD)/plots/tuning_curves.png
	$(PYTHON) doc/plots/phase_noise.py $(BUILD)/signoff/rovic $(BUILD)/plots/phase_noise.png
	$(PYTHON_EXE) doc/plots/logic_layout.py $(BUILD)/signoff/rovic/spec $(BUILD)/plots/logic_layout.png

# every row again with doubled wire loads, against the single-load run that make signoff leaves;
# a FAIL verdict is a finding for the table, a configuration error is not
WIRE_SINGLE ?= $(BUILD)/signoff/rovic/spec/values.csv
WIRE_DOUBLE := $(BUILD)/signoff/rovic_wire_double
wire-loads: all
	test -s $(WIRE_SINGLE)
	$(SIGNOFF) run signoff/rovic.toml -D wire=double --out $(WIRE_DOUBLE); test $$? -le 1
	$(PYTHON) scripts/wire_loads.py --single $(WIRE_SINGLE) --double $(WIRE_DOUBLE)/spec/values.csv \
		--output doc/wire_loads_table.rst

# area report from the schematic device counts and the log of a flow run, which FLOW_RUN names
area:
	@test -n "$(FLOW_LOG)" -a -n "$(FLOW_RUN)" || { echo "make area needs FLOW_LOG=<flow log> FLOW_RUN=<text naming the run>" >&2; exit 1; }
	$(PYTHON) scripts/area_report.py --flow-log "$(FLOW_LOG)" --flow-run "$(FLOW_RUN)" --output doc/area.rst

# corner crossings, run once outside CI; each run leaves NAME_BENCH.status, so make runs it once
# and a failed run does not stop the others
CROSSINGS := ss_cold ff_hot_low_supply ff_hot ss_small_passives ff_large_passives
CROSSING_ss_cold := --corner ss_hot --at temp=-40
CROSSING_ff_hot_low_supply := --corner ff_cold --at vdd=0.665 --at temp=125
CROSSING_ff_hot := --corner ff_cold --at temp=125
CROSSING_ss_small_passives := --corner ss_hot --at rscale=0.8 --at cscale=0.8
CROSSING_ff_large_passives := --corner ff_cold --at rscale=1.2 --at cscale=1.2
CROSSING_CORNER_ss_small_passives := ss_small_passives
CROSSING_CORNER_ff_large_passives := ff_large_passives
CROSSING_tt := --corner tt
CROSSING_ss_hot := --corner ss_hot
CROSSING_ff_cold := --corner ff_cold
CROSSING_DECKS := refbuf gate gate_close gro_hold gro_hold_loss dac dac_zout dac_noise dac_power_up \
	regulator_ac regulator_noise regulator_ripple regulator_step ring_bands
CROSSING_DIR := $(BUILD)/crossings
TDC_WORKERS ?= 2

crossing_stamps = $(foreach bench,$(2),$(foreach name,$(1),$(CROSSING_DIR)/$(name)_$(bench).status))

define crossing_rule
$(CROSSING_DIR)/$(1)_$(2).status:
	@mkdir -p $(CROSSING_DIR)
	SIGNOFF="$(SIGNOFF)" TDC_WORKERS=$(TDC_WORKERS) CROSSING_CORNER=$(CROSSING_CORNER_$(1)) \
		scripts/crossing_run.sh $$@ $(2) $(CROSSING_$(1))
endef
$(foreach name,$(CROSSINGS) tt ss_hot ff_cold,$(foreach bench,$(CROSSING_DECKS) tdc model dco,\
	$(eval $(call crossing_rule,$(name),$(bench)))))

crossings-decks: $(call crossing_stamps,$(CROSSINGS),$(CROSSING_DECKS))
crossings-corners: $(call crossing_stamps,tt ss_hot ff_cold,$(CROSSING_DECKS))
crossings-tdc: $(call crossing_stamps,$(CROSSINGS),tdc)
crossings-model: $(call crossing_stamps,$(CROSSINGS),model)
crossings-dco: $(call crossing_stamps,$(CROSSINGS),dco)

# the command benches run one at a time, because each starts two ngspice workers of its own
# (make -j2 crossings-tdc TDC_WORKERS=1 runs two single-worker tdc runs side by side instead)

# the document records every run, and the target fails if any run could not be read
crossings: all
	$(MAKE) crossings-decks crossings-corners
	$(MAKE) -j1 crossings-tdc
	$(MAKE) -j1 crossings-model
	$(MAKE) -j1 crossings-dco
	$(MAKE) crossings-doc

crossings-doc:
	$(PYTHON) scripts/crossings.py $(CROSSING_DIR) doc/crossings.rst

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
		ROVIC_SEEDS=$(SWEEP_SEEDS) TDC_WORKERS=2 DAC_WORKERS=2 $(SIGNOFF) sim -j 1 benches/sweeps.toml $* \
			--corner $$corner --out $$run || true; \
	done

sweep-doc:
	$(PYTHON) scripts/mismatch_sweeps.py --seeds $(SWEEP_SEEDS) $(SWEEPS) doc/mismatch_sweeps.rst

# every transient bench at its worst corner with the normal and the tightened error control, outside CI;
# a failed row still gives a figure, a run that stops does not
CONVERGENCE := $(BUILD)/convergence
CONVERGENCE_JOBS ?= 4
CONVERGENCE_ALL := refbuf:ss_hot gate:ff_cold gate_close:ss_hot gro_hold:ss_hot gro_hold_loss:ss_hot \
	gro_fixed:tt tdc:ss_hot ring_bands:ff_cold regulator_ripple:ss_hot dac_power_up:ss_hot dac_glitch:ss_hot dco:ss_hot \
	model:ss_hot loop:tt
CONVERGENCE_RUNS ?= $(CONVERGENCE_ALL)
convergence: all
	mkdir -p $(CONVERGENCE)
	git describe --always --dirty --abbrev=12 > $(CONVERGENCE)/commit
	for run in $(CONVERGENCE_RUNS); do for control in normal tight; do \
		echo "$${run%%:*} $${run##*:} $$control"; done; done | \
		xargs -P $(CONVERGENCE_JOBS) -n 3 sh -c '$(SIGNOFF) sim -j 1 signoff/rovic.toml $$0 --corner $$1 \
			-D control=$$2 --out $(CONVERGENCE)/$$0-$$1-$$2 > $(CONVERGENCE)/$$0-$$1-$$2.out 2>&1; \
			test $$? -le 1 || { echo "$$0 at $$1 ($$2 control) did not run"; exit 255; }'
	$(PYTHON) scripts/convergence.py $(CONVERGENCE) doc/convergence.rst --expected "$(CONVERGENCE_ALL)"

# supply power of each analog block at tt, open loop at 4.0 GHz, outside CI
power-blocks:
	$(SIGNOFF) sim -j 1 benches/sweeps.toml power_blocks --corner tt --out $(BUILD)/power_blocks
	@awk '/^[a-z_]+_(mw|v|ghz|ps) +=/ {print $$1 " = " $$3}' $(BUILD)/power_blocks/spec/power_blocks/tt/run.log

# held state of the GRO hold decks, written into the decks; run after any change to the GRO
hold-state:
	$(PYTHON) scripts/gro_hold_state.py

# currents into the held ring nodes by device and by leakage path, outside CI
hold-leakage:
	$(PYTHON) scripts/gro_hold_leakage.py --corner $(CORNER)

clean:
	rm -rf $(BUILD)
