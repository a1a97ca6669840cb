# KLOMP views and sign-off. Run from the project root.

PYTHON ?= python3
VENV := build/venv
KLOMP := $(VENV)/bin/klomp
CELLS := ipg_cell

GDS := $(CELLS:%=build/gds/%.gds)
NETLISTS := $(CELLS:%=build/netlist/%.spice)
SOURCES := $(wildcard klomp/*.py klomp/*/*.py)

.PHONY: all venv devices layout netlists signoff test clean

all: layout netlists

venv: $(VENV)/.done

$(VENV)/.done: pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(VENV)/bin/pip install --quiet --upgrade pip
	$(VENV)/bin/pip install --quiet -e '.[test]'
	touch $@

devices: venv
	$(KLOMP) devices

layout: $(GDS)

build/gds/%.gds: $(SOURCES) $(VENV)/.done
	mkdir -p build/gds
	$(KLOMP) cell $* -o $@ > build/gds/$*.json

netlists: $(NETLISTS)

build/netlist/%.spice: xschem/%.sch xschem/%.sym xschem/netlist.sh
	xschem/netlist.sh $< build/netlist

signoff: layout netlists
	signoff run signoff/ipg.toml

test: venv
	$(VENV)/bin/python -m pytest -q

clean:
	rm -rf build/gds build/netlist build/devices build/signoff
