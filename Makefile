# nuswing build steps

PYTHON := .venv/bin/python
CONFIG := signoff/nuswing.toml
LIBRARY_CONFIG := signoff/library.toml
RX065_CONFIG := signoff/nuswing_rx065.toml
PVT_CONFIG := signoff/nuswing_pvt.toml
GENERATORS := $(wildcard nuswing/*.py nuswing/cells/*.py) rules/sg13g2.toml
CHARACTERISER := nuswing/characterise.py nuswing/liberty.py nuswing/logic.py nuswing/spice.py nuswing/study.py
WRITER := nuswing/verilog.py nuswing/liberty.py nuswing/logic.py
SCHEMATICS := $(wildcard cells/*.cdl)
STAMPS := build/stamps
PVT_CORNERS := tt_m40 tt_125 ss_27 ss_125 ss_150

# Hold each ngspice run to one thread
export OMP_NUM_THREADS := 1

.PHONY: all views models check lef lib study study-extracted pvt clean

all: views models

views: $(STAMPS)/extracted

models: $(STAMPS)/characterised $(STAMPS)/verilog

# Python environment
.venv/installed: pyproject.toml
	python3 -m venv .venv
	$(PYTHON) -m pip install -e '.[test]'
	touch $@

# GDS and LEF
$(STAMPS)/drawn: .venv/installed $(GENERATORS)
	$(PYTHON) -m nuswing.build
	mkdir -p $(STAMPS) && touch $@

# Extracted netlists
$(STAMPS)/extracted: $(STAMPS)/drawn $(SCHEMATICS) $(CONFIG) $(LIBRARY_CONFIG)
	signoff extract $(CONFIG)
	touch $@

# Liberty at the CI corners, from the extracted netlists
$(STAMPS)/characterised: $(STAMPS)/extracted $(CHARACTERISER)
	$(PYTHON) -m nuswing.characterise --out build/lib
	touch $@

# Verilog from the committed Liberty
$(STAMPS)/verilog: .venv/installed $(WRITER) $(wildcard lib/*.lib) $(SCHEMATICS)
	$(PYTHON) -m nuswing.verilog --out build/verilog
	mkdir -p $(STAMPS) && touch $@

# Liberty at the other corners of the specification, for the pvt run only
$(STAMPS)/characterised_pvt: $(STAMPS)/extracted $(CHARACTERISER)
	$(PYTHON) -m nuswing.characterise --library nuswing --library nuswing_rx085 $(PVT_CORNERS:%=--corner %) --out build/pvt/lib
	touch $@

check: views models
	$(PYTHON) -m pytest -v -n auto --dist loadfile
	signoff run $(CONFIG)
	signoff run $(RX065_CONFIG)

lef: $(STAMPS)/drawn
	mkdir -p lef
	cp build/lef/*.lef lef/

lib: $(STAMPS)/characterised
	mkdir -p lib verilog
	cp build/lib/*.lib lib/
	$(PYTHON) -m nuswing.verilog --out verilog
	$(PYTHON) -m nuswing.verilog --out build/verilog

study: .venv/installed
	$(PYTHON) -m nuswing.study

study-extracted: views
	$(PYTHON) -m nuswing.study --extracted

pvt: views models $(STAMPS)/characterised_pvt
	signoff run $(PVT_CONFIG)

clean:
	rm -rf build nuswing.egg-info
