# aldwake
SHELL := /bin/bash
SIGNOFF ?= signoff
VENV := build/venv
PYTHON := $(VENV)/bin/python
CONFIG := signoff/aldwake.toml
RF ?= -40dBm
JOBS ?= 2
RF_DBM := $(patsubst %dBm,%,$(RF))
PATTERN_RUNS := build/signoff/aldwake.sim.pattern/spec/pattern

.PHONY: layout-plot typ corners crossings vaux-sweep test unit signoff layout netlist extract model testmode help wake-quiet iip3-sweep temperature-sweep threshold-plot typ-doc enable-mismatch listen-plot

help:
	@echo "make typ RF=-40dBm   8-bit pattern on the whole chain at typical, with a plot"
	@echo "make corners         every bench at every corner, with the mismatch samples"
	@echo "make vaux-sweep      IIP3 against the VAUX offset at every corner, into doc/vaux_sweep.rst"
	@echo "make model CORNER=tt  fit the real-number model from block simulations, into build/model/"
	@echo "make iip3-sweep      two tones from -35 to -10 dBm at every corner, into doc/iip3_sweep.rst"
	@echo "make temperature-sweep  gain and IIP3 from -40 to 105 C at typical, into doc/temperature_sweep.rst"
	@echo "make threshold-plot  the threshold samples of a sign-off run, into doc/threshold_distribution.png"
	@echo "make typ-doc         make typ, then copy its plot into doc/typ_pattern.png"
	@echo "make crossings       the shortest block benches at the crossing corners"
	@echo "make layout extract  draw, check and extract the mixer core"
	@echo "make netlist         draw and extract the mixer core, and merge its transistor units"
	@echo "make test            unit tests, the layout, then the whole sign-off run"
	@echo "make testmode        the test logic's bench, reset test and flow on sky130hd"
	@echo "make wake-quiet      quiet wake over mismatch samples of the whole chain, into doc/wake_quiet.rst"
	@echo "make enable-mismatch CORNER=tt  the EN window over 30 mismatch samples of the whole chain, into doc/enable_mismatch_tt.rst"
	@echo "make listen-plot     average current against the EN period from a sign-off run, into doc/listen_current.png"

# Run the pattern at typical
typ: $(PYTHON) netlist
	mkdir -p build
	$(SIGNOFF) sim $(CONFIG) pattern --corner tt --at power_dbm=$(RF_DBM)
	run=$$(ls -td $(PATTERN_RUNS)/tt_power_dbm_* | head -n 1) && \
	  $(PYTHON) scripts/plot_pattern.py $$run/run.log $$run/pattern_wave.txt build/typ_pattern.png

# Run every bench at every corner
corners: netlist
	$(SIGNOFF) run $(CONFIG) --only spec

# Run the shortest block benches at the crossing corners
CROSSINGS := ss_cold_high,ff_hot_low,ss_low_rc,ff_high_rc
CROSSING_BENCHES := bias_startup bias_loops conv_gain load_loop detector comparator supply_step_block off_current enable_step
crossings: netlist
	$(SIGNOFF) sim benches/crossings/aldwake_crossings.toml $(CROSSING_BENCHES) --corner $(CROSSINGS) --samples 0 --out build/crossings | tee build/crossings.log

# Sweep the auxiliary gate bias around the replica's VAUX
VAUX_OFFSETS := -30,-25,-20,-15,-10,-5,0,5,10,15,20,25,30
vaux-sweep: netlist
	mkdir -p build
	$(SIGNOFF) sim $(CONFIG) vaux_sweep --at vaux_offset_mv=$(VAUX_OFFSETS) --corner tt,ss_cold,ff_hot -j $(JOBS) --out build/vaux_sweep
	python3 scripts/vaux_sweep.py build/vaux_sweep doc/vaux_sweep.rst

# Sweep the two-tone power at every corner
# signoff sim exits 1 when a row misses at a power other than the specification's
# (headroom and IIP3 at -10 dBm), so only its exit 2 stops the recipe. The script
# fails on any run that printed no line levels.
IIP3_POWERS := -35,-32.5,-30,-27.5,-25,-22.5,-20,-17.5,-15,-12.5,-10
iip3-sweep: $(PYTHON) netlist
	rm -rf build/iip3_sweep
	status=0; $(SIGNOFF) sim $(CONFIG) iip3 --at power_dbm=$(IIP3_POWERS) --corner tt,ss_cold,ff_hot --samples 0 -j $(JOBS) --out build/iip3_sweep || status=$$?; test $$status -le 1
	$(PYTHON) scripts/iip3_sweep.py build/iip3_sweep doc/iip3_sweep.rst doc/iip3_sweep.png

# Sweep the temperature at typical
TEMPERATURES := -40,-10,27,60,105
temperature-sweep: $(PYTHON) netlist
	rm -rf build/temperature_sweep
	status=0; $(SIGNOFF) sim $(CONFIG) conv_gain iip3 --at temp=$(TEMPERATURES) --corner tt --samples 0 -j $(JOBS) --out build/temperature_sweep || status=$$?; test $$status -le 1
	$(PYTHON) scripts/temperature_sweep.py build/temperature_sweep doc/temperature_sweep.rst doc/temperature_sweep.png

# Plot the threshold samples of a sign-off run
THRESHOLD_RUN ?= build/signoff/aldwake
threshold-plot: $(PYTHON)
	$(PYTHON) scripts/plot_threshold.py $(THRESHOLD_RUN) doc/threshold_distribution.png

# Copy the typical pattern plot into the documents
typ-doc: RF_DBM = -40
typ-doc: typ
	cp build/typ_pattern.png doc/typ_pattern.png

# Run quiet wake over mismatch samples
QUIET_SAMPLES ?= 10
wake-quiet: netlist
	python3 scripts/wake_quiet_samples.py $(JOBS) $(QUIET_SAMPLES)

# Run the EN window over mismatch samples at one corner
ENABLE_SAMPLES ?= 30
enable-mismatch: netlist
	python3 scripts/enable_mismatch.py $(JOBS) $(ENABLE_SAMPLES) $(CORNER)

# Plot the average listening current of a sign-off run
LISTEN_RUN ?= build/signoff/aldwake
LISTEN_NAME ?=
listen-plot: $(PYTHON)
	$(PYTHON) scripts/listen_current.py $(LISTEN_RUN) doc/listen_current.png $(LISTEN_NAME)

# Make the Python environment
$(PYTHON):
	python3 -m venv $(VENV)
	$(PYTHON) -m pip install -q --disable-pip-version-check pytest matplotlib

# Run the tests
test: unit netlist signoff

unit: $(PYTHON)
	$(PYTHON) -m pytest -v tests

signoff:
	@echo "Open items (signoff/pending):"
	@cat signoff/pending
	mkdir -p build
	@echo "Running the drawn core's configuration beside the main one, log in build/signoff_core.log"
	$(SIGNOFF) run $(CORE_CONFIG) > build/signoff_core.log 2>&1 & core=$$!; \
	$(SIGNOFF) run $(CONFIG) 2>&1 | tee build/signoff_main.log; main=$${PIPESTATUS[0]}; \
	wait $$core; core_status=$$?; \
	echo "Drawn core configuration ($(CORE_CONFIG)):"; cat build/signoff_core.log; \
	echo "Main configuration ($(CONFIG)):"; tail -n 1 build/signoff_main.log; \
	test $$core_status -eq 0 && test $$main -eq 0

MAGIC ?= magic
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
PYTHON_EXE ?= python3
CORE_CONFIG := signoff/aldwake_core.toml
CORE_GDS := build/layout/aldwake_mixer_core.gds
CORE_NETLIST := build/reduced/aldwake_mixer_core.spice

# Draw the mixer core
# Magic exits 0 after a script error, so the GDS is removed first and must reappear.
layout:
	mkdir -p build/layout
	rm -f $(CORE_GDS)
	$(MAGIC) -dnull -noconsole -rcfile $(MAGICRC) layout/aldwake_mixer_core.tcl </dev/null
	test -s $(CORE_GDS)

# Plot the drawn core for the documents
layout-plot: layout
	$(PYTHON_EXE) scripts/plot_layout.py

# Extract the drawn core and merge its transistor units
netlist: layout
	$(SIGNOFF) extract $(CORE_CONFIG) -D core_netlist= aldwake_mixer_core
	mkdir -p $(dir $(CORE_NETLIST))
	python3 scripts/reduce_extracted.py build/extracted/aldwake_mixer_core.spice $(CORE_NETLIST)

# Extract the drawn core, then sign it off
extract: netlist
	$(SIGNOFF) run $(CORE_CONFIG)

# Fit the real-number model at one corner
CORNER ?= tt
model: netlist
	$(SIGNOFF) sim $(CONFIG) model --corner $(CORNER) --samples 0 --out build/model/$(CORNER)
	cp build/model/$(CORNER)/spec/model/$(CORNER)/model_parameters.svh build/model/aldwake_model_$(CORNER).svh
	cp build/model/$(CORNER)/spec/model/$(CORNER)/model_parameters.csv build/model/aldwake_model_$(CORNER).csv

# Run the test logic's bench, reset test and flow
TESTMODE_OUT ?= build/testmode
testmode:
	$(SIGNOFF) sim $(CONFIG) testmode testmode_flow --out $(TESTMODE_OUT); status=$$?; \
	  grep -h '^case \|^phase \|^testmode_flow: ' $(TESTMODE_OUT)/spec/testmode/tt/command.log \
	    $(TESTMODE_OUT)/spec/testmode_flow/tt/command.log; \
	  exit $$status
