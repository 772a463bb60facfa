CONFIG := signoff/hokpilot.toml
SIM := signoff sim $(CONFIG)

# PYTHON
# Every Python step, the benches' measurement and model scripts too, runs from the project's own
# virtual environment, made from requirements.txt on first use.
VENV := build/venv
PYTHON := $(CURDIR)/$(VENV)/bin/python
READY := $(VENV)/ready
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)

# klayout.db for the layout scripts: the machine's $PYTHON_EXE where it has it with the kit's
# PCells' imports, else the klayout wheel in the virtual environment
LAYOUT_PYTHON = $(shell cat $(VENV)/layout-python)

.PHONY: chain test build layout-png signoff bench crossings stress recovery release-phases sweeps dynamic-range datasheet clean

# the chain at typical: demodulated output against tone amplitude in each band, and the model
# against the transistors
chain: $(READY)
	$(SIM) tone --corner tt
	$(SIM) lin --corner tt --at gain=15,25,35 --samples 0
	$(SIM) model --corner tt
	$(PYTHON) measure/report.py build/signoff/hokpilot.sim.lin

test: $(READY)
	$(PYTHON) -m pytest -q tests

# every drawn block's GDS from its layout script (klayout.db)
DRAWN := tia accouple gilbert lodrv
build: $(DRAWN:%=build/gds/%.gds)

# The kit's PCell library writes and removes a fixed file in the temporary folder as it loads, so two
# drawings at once (sign-off builds its planted faults side by side) can remove each other's: each
# drawing gets a temporary folder of its own.
build/gds/%.gds: layout/%.py $(READY)
	tmp=$$(mktemp -d) && TMPDIR=$$tmp $(LAYOUT_PYTHON) layout/$*.py; status=$$?; rm -rf "$$tmp"; exit $$status

# a picture of each drawn block in doc/
layout-png: build
	for cell in $(DRAWN); do $(LAYOUT_PYTHON) layout/png.py build/gds/$$cell.gds doc/$${cell}_layout.png || exit 1; done

signoff: $(READY)
	signoff run $(CONFIG)

# one bench at one corner: make bench BENCH=tia_loop CORNER=ss_cold
BENCH ?= tone
CORNER ?= tt
bench: $(READY)
	$(SIM) $(BENCH) --corner $(CORNER)

# each leaf's shortest benches at the corner crossings and the chain at every corner, outside CI;
# writes doc/crossings.md
crossings: build
	$(PYTHON) scripts/crossings.py corners/crossings.toml

# chain decks with seeded random release phases and tone steps at ff_cold, ss_cold and fs_cold_3v6,
# outside CI; writes doc/stress.md
STRESS_COUNT ?= 16
stress: build
	$(PYTHON) scripts/stress.py $(STRESS_COUNT)

# the whole receiver's step-recovery, REF-return and filter benches at the five corners, the power-up
# bench on the 1 ms ramp, and lin and filt at 25 dB with a 20 and a 100 kHz pilot at tt, ss_cold and
# ss_hot (corners/recovery.toml), outside CI; writes doc/recovery.md. Some of it:
# make recovery RECOVERY_ARGS="--bench steps,refret --corner tt,ss_cold"
RECOVERY_ARGS ?=
recovery: build
	$(PYTHON) scripts/recovery.py $(RECOVERY_ARGS)

# tone bench with SETTLE at other phases and a 2% short pilot period, tt and ss_cold,
# outside CI; writes doc/release_phases.md
release-phases: build
	$(PYTHON) scripts/phases.py

# the model's sweep of every band at every corner beside the chain's lin steps, outside CI;
# writes doc/sweeps.md and doc/sweeps.tsv
sweeps: build
	$(SIM) model_blocks lin --samples 0 -j 4 --out build/sweeps
	$(PYTHON) scripts/records.py sweeps build/sweeps

# the model's smallest and largest tone at each gain and corner, outside CI; writes doc/dynamic_range.md
dynamic-range: build
	$(SIM) model_blocks -j 4 --out build/dynamic
	$(PYTHON) scripts/records.py dynamic build/dynamic

# the datasheet's tables and curves from the last `make signoff` and `make sweeps`
datasheet: $(READY)
	$(PYTHON) scripts/datasheet.py build/signoff/hokpilot

$(READY): requirements.txt
	python3 -m venv $(VENV)
	$(PYTHON) -m pip install -q --no-cache-dir -r requirements.txt
	if [ -n "$$PYTHON_EXE" ] && "$$PYTHON_EXE" -c "import klayout.db, klayout.lay, psutil" 2>/dev/null; then \
	    echo "$$PYTHON_EXE" > $(VENV)/layout-python; \
	else \
	    $(PYTHON) -m pip install -q --no-cache-dir klayout==0.30.8 psutil==7.2.2 && echo "$(PYTHON)" > $(VENV)/layout-python; \
	fi
	touch $@

clean:
	rm -rf build
