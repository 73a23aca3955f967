# aldwake
SIGNOFF ?= signoff
VENV := build/venv
PYTHON := $(VENV)/bin/python
CONFIG := signoff/aldwake.toml
RF ?= -40dBm
RF_DBM := $(patsubst %dBm,%,$(RF))
PATTERN_RUNS := build/signoff/aldwake.sim.pattern/spec/pattern

.PHONY: typ corners test unit signoff layout extract model testmode help

help:
	@echo "make typ RF=-40dBm   8-bit pattern on the whole chain at typical, with a plot"
	@echo "make corners         every bench at every corner, with the mismatch samples"
	@echo "make test            unit tests, then the whole sign-off run"

# Run the pattern at typical
typ: $(PYTHON)
	mkdir -p build
	$(SIGNOFF) sim $(CONFIG) pattern --corner tt --at power_dbm=$(RF_DBM)
	run=$$(ls -td $(PATTERN_RUNS)/tt_power_dbm_* | head -n 1) && \
	  $(PYTHON) scripts/plot_pattern.py $$run/run.log $$run/pattern_wave.txt build/typ_pattern.png

# Run every bench at every corner
corners:
	$(SIGNOFF) run $(CONFIG) --only spec

# Make the Python environment
$(PYTHON):
	python3 -m venv $(VENV)
	$(PYTHON) -m pip install -q --disable-pip-version-check pytest matplotlib

# Run the tests
test: unit signoff

unit: $(PYTHON)
	$(PYTHON) -m pytest -v tests

signoff:
	@echo "Open items (signoff/pending):"
	@cat signoff/pending
	$(SIGNOFF) run $(CONFIG)

layout extract:
	@echo "make $@: the drawn mixer core is not built yet (listed in signoff/pending)"; exit 1

model:
	@echo "make model: the real-number model is not built yet (listed in signoff/pending)"; exit 1

testmode:
	@echo "make testmode: the test logic is not built yet (listed in signoff/pending)"; exit 1
