# Sievephase build and test targets

IVERILOG ?= iverilog
VVP ?= vvp
IVFLAGS = -g2012 -Wall

RTL_LIBRARY = rtl/sync_bit.sv rtl/reset_sync.sv rtl/word_handshake.sv rtl/serial_divide.sv \
  rtl/edge_count.sv
RTL_LOOP = rtl/loop_filter.sv rtl/fine_modulator.sv rtl/lock_detect.sv
RTL_CONTROL = rtl/band_search.sv rtl/self_test.sv rtl/regs.sv rtl/drift_track.sv rtl/gain_cal.sv \
  rtl/startup_seq.sv rtl/sievephase_ctrl.sv
RTL_COSIM = $(RTL_LIBRARY) $(RTL_LOOP) rtl/loop_cosim.sv
RTL_SELF_TEST = $(RTL_COSIM) rtl/regs.sv rtl/self_test.sv rtl/self_test_cosim.sv
RTL_ALL = $(RTL_LIBRARY) $(RTL_LOOP) $(RTL_CONTROL) rtl/loop_cosim.sv
RTL_BENCHES = $(wildcard tests/rtl/*_tb.sv)

.PHONY: rtl rtl-test

# Icarus image that ngspice's d_cosim runs
rtl: build/rtl/loop_cosim.vvp

build/rtl/loop_cosim.vvp: $(RTL_COSIM)
	@mkdir -p $(@D)
	$(IVERILOG) $(IVFLAGS) -s loop_cosim -o $@ $(RTL_COSIM)

# Icarus image of the locked loop with the register block and the self-test
build/rtl/self_test_cosim.vvp: $(RTL_SELF_TEST)
	@mkdir -p $(@D)
	$(IVERILOG) $(IVFLAGS) -s self_test_cosim -o $@ $(RTL_SELF_TEST)

# Self-checking unit benches, each closing with its counts
build/rtl/tests/%_tb.vvp: tests/rtl/%_tb.sv $(RTL_ALL)
	@mkdir -p $(@D)
	$(IVERILOG) $(IVFLAGS) -s $*_tb -o $@ $(RTL_ALL) $<

rtl-test: $(patsubst tests/rtl/%.sv,build/rtl/tests/%.vvp,$(RTL_BENCHES))
	@status=0; for bench in $^; do \
	  echo "# $$bench"; \
	  $(VVP) -n $$bench > $${bench%.vvp}.log 2>&1 || status=1; \
	  grep -v '\$$finish called' $${bench%.vvp}.log; \
	done; exit $$status

PYTHON ?= python3
CONFIG = signoff/sievephase.toml
LOOP_RUN = build/signoff/sievephase.sim.loop/spec/loop/tt

.PHONY: setup test pytest loop loop-behavioural plots

# Python packages that the benches and tests import
setup: build/setup.stamp

build/setup.stamp: requirements.txt
	@mkdir -p $(@D)
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt
	@touch $@

pytest: setup rtl
	$(PYTHON) -m pytest -q tests

# The README's test command: unit tests, logic benches and the whole sign-off
test: setup rtl rtl-test pytest
	signoff run $(CONFIG)
	$(MAKE) wire-margins

# Each divider, phase and TDC figure with wire x1 and x2, from the last signoff run
# and the last runs of the extras targets, where there are any
SIGNOFF_RUN = build/signoff/sievephase

.PHONY: wire-margins
wire-margins:
	$(PYTHON) -m benches.wire_margins $(SIGNOFF_RUN) \
	  --extras $(EXTRAS_DIR)/divider $(EXTRAS_DIR)/phases $(EXTRAS_DIR)/tdc

# Figures that no row judges, outside CI: one target a bench, each writing doc/extras/BENCH.md,
# failed runs included
EXTRAS_DIR = build/signoff/extras
EXTRAS_JOBS ?= 2
EXTRAS_REVISION ?= $(shell git rev-parse --short HEAD)
EXTRAS = dco divider tdc phases div2 dcd bias model

.PHONY: $(EXTRAS:%=%-extras)

# Keep the exit code beside the runs, and write the table whatever it is
$(EXTRAS:%=%-extras): %-extras: setup
	@mkdir -p $(EXTRAS_DIR)
	@rm -f $(EXTRAS_DIR)/$*.status
	@echo "# extras of bench $*"
	-@arguments=$$($(PYTHON) -m sievephase.extras args $*) && \
	  signoff sim $(CONFIG) $*_extras $$arguments -j $(EXTRAS_JOBS) --out $(EXTRAS_DIR)/$* > $(EXTRAS_DIR)/$*.log 2>&1; \
	  echo $$? > $(EXTRAS_DIR)/$*.status
	$(PYTHON) -m sievephase.extras table $* $(EXTRAS_DIR) doc/extras/$*.md --revision $(EXTRAS_REVISION)

# Lock the transistor loop at tt and keep its lock transient. signoff also lists the
# deterministic-jitter row, which the bench leaves unprinted at tt, so the bench's own
# lock figure decides the target's result.
loop: setup rtl
	-signoff sim $(CONFIG) loop --corner tt
	$(PYTHON) -m benches.loop_verdict $(LOOP_RUN)
	@mkdir -p doc/plots
	cp $(LOOP_RUN)/lock_transient.png doc/plots/lock_transient_tt.png

# Locked ss_hot loop rerun at a 1 ps step, beside the 10 held cycles of its 3 ps run.
# The 3 ps run is made first when its folder holds no record of one.
LOOP_SS_HOT = build/signoff/loop_ss_hot
LOOP_SS_HOT_RUN = $(LOOP_SS_HOT)/spec/loop/ss_hot

.PHONY: loop-step

loop-step: setup rtl
	@test -f $(LOOP_SS_HOT_RUN)/loop_run.json || signoff sim $(CONFIG) loop --corner ss_hot --out $(LOOP_SS_HOT)
	$(PYTHON) -m benches.loop_step $(LOOP_SS_HOT_RUN)

# Loop closed on behavioural stand-ins, as a check of the logic in d_cosim
loop-behavioural: setup rtl
	signoff sim $(CONFIG) loop_behavioural --corner tt

# Tuning curves of the DCO at tt, -40, 25 and 125 C
plots: setup
	$(PYTHON) -m benches.plot_tuning

MODEL_RUN = build/signoff/sievephase.sim.model/spec/model/tt

.PHONY: model model-plots

# Model at tt, with its phase-noise plot (an estimate) kept for the docs
model: setup rtl
	signoff sim $(CONFIG) model --corner tt
	$(MAKE) model-plots

model-plots:
	@mkdir -p doc/plots
	cp $(MODEL_RUN)/phase_noise.png doc/plots/phase_noise_tt.png

# Shortest bench of each block at the crossings of the specification's ranges
CROSSINGS_DIR = build/signoff/crossings
CROSSINGS_JOBS ?= 2
CROSSINGS_REVISION ?= $(shell git rev-parse --short HEAD)
CROSSINGS = $(shell $(PYTHON) -m sievephase.crossings names)
CROSSING_BENCHES = dco divider tdc phases dcd div2 bias
CROSSING_RUNS = $(foreach bench,$(CROSSING_BENCHES),$(foreach crossing,$(CROSSINGS),$(CROSSINGS_DIR)/$(crossing)/$(bench).status))

.PHONY: crossings crossing-runs crossings-table

# Every run, then the table; a failed run still leaves its row
crossings: setup rtl
	-$(MAKE) -j$(CROSSINGS_JOBS) crossing-runs
	$(MAKE) crossings-table

crossing-runs: $(CROSSING_RUNS)

crossings-table:
	$(PYTHON) -m sievephase.crossings table $(CROSSINGS_DIR) doc/crossings.md \
	  --revision $(CROSSINGS_REVISION)

# Keep the exit code beside each run, since --out empties the run folder first.
# One core a run, so that the rows with doubled wiring do not run side by side.
$(CROSSINGS_DIR)/%.status: FORCE
	@mkdir -p $(@D)
	@rm -f $@
	@echo "# crossing $(*D), bench $(*F)"
	@arguments=$$($(PYTHON) -m sievephase.crossings args $(*D)) && \
	  signoff sim $(CONFIG) $(*F) $$arguments -j 1 --out $(CROSSINGS_DIR)/$* > $(CROSSINGS_DIR)/$*.log 2>&1; \
	  echo $$? > $@

FORCE:

# Self-test once on the locked transistor loop at tt, as built and with ph0 skewed to 45 %
# at the detector input, side by side on one core each. Outside CI.
SELF_TEST_DIR = build/self_test

.PHONY: self-test

self-test: setup rtl build/rtl/self_test_cosim.vvp
	$(PYTHON) -m benches.self_test drive $(SELF_TEST_DIR)

# Controller through the stock OpenROAD flow (bench flow), and a picture of the routed block
FLOW_OUT = build/signoff/flow
KLAYOUT_PYTHON ?= $(PYTHON_EXE)

.PHONY: flow flow-plot

flow: setup
	signoff sim $(CONFIG) flow -j 1 --out $(FLOW_OUT)
	$(MAKE) flow-plot

flow-plot:
	$(KLAYOUT_PYTHON) flow/plot_layout.py
