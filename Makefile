# nunitsteer build: schematic netlists, generated schematics, tests

PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
PYTHON ?= python3

BLOCKS := unit_array regulating_ota latch_driver trim_array strongarm_comparator thermometer_decoder
NETLISTS := $(BLOCKS:%=build/xschem/%.spice)

.PHONY: all netlists test clean

all: netlists

netlists: $(NETLISTS)

# xschem exits 1 with no netlist when HOME has no .xschem folder
build/xschem/%.spice: xschem/%.sch
	@mkdir -p build/xschem $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory' -o build/xschem -N $*.spice $<
	@grep -q '^\*\*\.subckt $* ' $@ || { echo "no subcircuit $* in $@"; rm -f $@; exit 1; }

test: netlists
	$(PYTHON) -m pytest -q tests

clean:
	rm -rf build
