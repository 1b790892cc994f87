# nuswing build steps

PYTHON := .venv/bin/python
CONFIG := signoff/nuswing.toml
LIBRARY_CONFIG := signoff/library.toml
RX065_CONFIG := signoff/nuswing_rx065.toml
PVT_CONFIG := signoff/nuswing_pvt.toml
GENERATORS := $(wildcard nuswing/*.py nuswing/cells/*.py) rules/sg13g2.toml
SCHEMATICS := $(wildcard cells/*.cdl)
STAMPS := build/stamps

# Hold each ngspice run to one thread
export OMP_NUM_THREADS := 1

.PHONY: all views check lef study study-extracted pvt clean

all: views

views: $(STAMPS)/extracted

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

check: views
	$(PYTHON) -m pytest -v
	signoff run $(CONFIG)
	signoff run $(RX065_CONFIG)

lef: $(STAMPS)/drawn
	mkdir -p lef
	cp build/lef/*.lef lef/

study: .venv/installed
	$(PYTHON) -m nuswing.study

study-extracted: views
	$(PYTHON) -m nuswing.study --extracted

pvt: views
	signoff run $(PVT_CONFIG)

clean:
	rm -rf build nuswing.egg-info
