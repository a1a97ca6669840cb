# KLOMP views and sign-off. Run from the project root.

PYTHON ?= python3
VENV := build/venv
KLOMP := $(VENV)/bin/klomp
CELLS := ipg_cell ipg_tile ipg_bias
GDS_DIR ?= build/gds

GDS := $(CELLS:%=$(GDS_DIR)/%.gds)
NETLISTS := $(CELLS:%=build/netlist/%.spice)
SOURCES := $(wildcard klomp/*.py klomp/*/*.py)

.PHONY: all venv plan devices layout netlists signoff test clean
.DELETE_ON_ERROR:

all: plan layout netlists

venv: $(VENV)/.done

$(VENV)/.done: pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(VENV)/bin/pip install --quiet --upgrade pip
	$(VENV)/bin/pip install --quiet -e '.[test]'
	touch $@

plan: build/ipg_plan.json

build/ipg_plan.json: $(SOURCES) $(VENV)/.done
	$(KLOMP) size ipg -o $@

devices: venv
	$(KLOMP) devices

layout: $(GDS)

# klomp cell writes the report beside the layout ($*.json)
$(GDS_DIR)/%.gds: $(SOURCES) $(VENV)/.done
	mkdir -p $(GDS_DIR)
	$(KLOMP) cell $* -o $@

netlists: $(NETLISTS)

build/netlist/%.spice: xschem/%.sch xschem/%.sym xschem/netlist.sh
	xschem/netlist.sh $< build/netlist

# the tile's netlist holds the unit's subcircuit
build/netlist/ipg_tile.spice: xschem/ipg_cell.sch xschem/ipg_cell.sym

signoff: layout netlists
	signoff run signoff/ipg.toml

test: venv
	$(VENV)/bin/python -m pytest -q

clean:
	rm -rf build/gds build/netlist build/devices build/signoff
