CONFIG := signoff/hokpilot.toml
SIM := signoff sim $(CONFIG)
PYTHON ?= python3
PYTHON_EXE ?= python3

.PHONY: chain test build layout-png signoff bench crossings release-phases sweeps dynamic-range datasheet clean

# the chain at typical: demodulated output against tone amplitude in each band, and the model
# against the transistors
chain:
	$(SIM) tone --corner tt
	$(SIM) lin --corner tt --at gain=15,25,35 --samples 0
	$(SIM) model --corner tt
	$(PYTHON) measure/report.py build/signoff/hokpilot.sim.lin

test:
	$(PYTHON) -m pytest -q tests

# the TIA's GDS from its layout script (klayout.db)
build:
	$(PYTHON_EXE) layout/tia.py

# the layout picture in doc/
layout-png: build
	$(PYTHON_EXE) layout/tia_png.py build/gds/tia.gds doc/tia_layout.png

signoff:
	signoff run $(CONFIG)

# one bench at one corner: make bench BENCH=tia_loop CORNER=ss_cold
BENCH ?= tone
CORNER ?= tt
bench:
	$(SIM) $(BENCH) --corner $(CORNER)

# each leaf's shortest benches at the corner crossings, outside CI; writes doc/crossings.md
crossings:
	$(PYTHON) scripts/crossings.py corners/crossings.toml

# tone bench with SETTLE at other phases and a 2% short pilot period, tt and ss_cold,
# outside CI; writes doc/release_phases.md
release-phases: build
	$(PYTHON) scripts/phases.py

# the model's sweep of every band at every corner beside the chain's lin steps, outside CI;
# writes doc/sweeps.md and doc/sweeps.tsv
sweeps: build
	$(SIM) model lin --samples 0 -j 4 --out build/sweeps
	$(PYTHON) scripts/records.py sweeps build/sweeps

# the model's smallest and largest tone at each gain and corner, outside CI; writes doc/dynamic_range.md
dynamic-range: build
	$(SIM) model -j 4 --out build/dynamic
	$(PYTHON) scripts/records.py dynamic build/dynamic

# the datasheet's tables and curves from the last `make signoff` and `make sweeps`
datasheet:
	$(PYTHON) scripts/datasheet.py build/signoff/hokpilot

clean:
	rm -rf build
