PYTHON ?= python3
SPEC ?= specs/quantizer.yaml

.PHONY: all install netlist layout test cosim cosim-step kickback predictions op signoff clean

all: install netlist layout

install: build/installed

build/installed: pyproject.toml
	$(PYTHON) -m pip install -q -e .
	mkdir -p build && touch $@

netlist: build/netlist/comparator.spice

build/netlist/comparator.spice: build/installed $(SPEC) $(wildcard sugtrim/*.py sugtrim/fit/*.py sugtrim/netlist/*.py)
	$(PYTHON) -m sugtrim design $(SPEC)

layout: build/gds/comparator.gds build/gds/comparator_trim.gds

build/gds/comparator.gds: build/netlist/comparator.spice $(wildcard sugtrim/layout/*.py)
	$(PYTHON) -m sugtrim layout comparator

build/gds/comparator_trim.gds: build/netlist/comparator.spice $(wildcard sugtrim/layout/*.py)
	$(PYTHON) -m sugtrim layout comparator_trim

test: install
	$(PYTHON) -m pytest -q tests && $(MAKE) -C rtl test

cosim: build/netlist/comparator.spice
	$(PYTHON) benches/cosim/run.py

cosim-step: build/netlist/comparator.spice
	$(PYTHON) benches/cosim/run.py --compare 50p

kickback: build/netlist/comparator.spice
	signoff sim signoff/quantizer.toml kickback --schematic

predictions: all
	$(PYTHON) -m sugtrim predictions

op: all
	signoff extract signoff/quantizer.toml comparator
	$(PYTHON) -m sugtrim op --netlist build/extracted/comparator.spice

signoff: all
	signoff run signoff/quantizer.toml

clean:
	rm -rf build
