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

.PHONY: layout-plot typ corners crossings vaux-sweep test unit signoff layout netlist extract model testmode help wake-quiet

help:
	@echo "make typ RF=-40dBm   8-bit pattern on the whole chain at typical, with a plot"
	@echo "make corners         every bench at every corner, with the mismatch samples"
	@echo "make vaux-sweep      IIP3 against the VAUX offset at every corner, into doc/vaux_sweep.rst"
	@echo "make crossings       the shortest block benches at the crossing corners"
	@echo "make layout extract  draw, check and extract the mixer core"
	@echo "make netlist         draw and extract the mixer core, and merge its transistor units"
	@echo "make test            unit tests, the layout, then the whole sign-off run"
	@echo "make wake-quiet      quiet wake over mismatch samples of the whole chain, into doc/wake_quiet.rst"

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
CROSSING_BENCHES := bias_startup bias_loops conv_gain load_loop detector comparator supply_step_block
crossings: netlist
	$(SIGNOFF) sim benches/crossings/aldwake_crossings.toml $(CROSSING_BENCHES) --corner $(CROSSINGS) --samples 0 --out build/crossings | tee build/crossings.log

# Sweep the auxiliary gate bias around the replica's VAUX
VAUX_OFFSETS := -30,-25,-20,-15,-10,-5,0,5,10,15,20,25,30
vaux-sweep: netlist
	mkdir -p build
	$(SIGNOFF) sim $(CONFIG) vaux_sweep --at vaux_offset_mv=$(VAUX_OFFSETS) --corner tt,ss_cold,ff_hot -j $(JOBS) --out build/vaux_sweep
	python3 scripts/vaux_sweep.py build/vaux_sweep doc/vaux_sweep.rst

# Run quiet wake over mismatch samples
QUIET_SAMPLES ?= 10
wake-quiet: netlist
	python3 scripts/wake_quiet_samples.py $(JOBS) $(QUIET_SAMPLES)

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

model:
	@echo "make model: the real-number model is not built yet (listed in signoff/pending)"; exit 1

testmode:
	@echo "make testmode: the test logic is not built yet (listed in signoff/pending)"; exit 1
