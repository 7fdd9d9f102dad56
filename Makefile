# nunitsteer build: schematic netlists, generated schematics, tests

PDK_ROOT ?= /opt/pdk
export PDK_ROOT
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
PYTHON ?= python3

BLOCKS := unit_array regulating_ota latch_driver trim_array strongarm_comparator thermometer_decoder
NETLISTS := $(BLOCKS:%=build/xschem/%.spice)

PYTHON_EXE ?= python3

.PHONY: all requirements netlists generated layout layout-png rtl stimuli flow test crossings mismatch_200 clean

all: requirements netlists layout rtl stimuli flow

# Python packages that the posts and tests import, installed once per requirements.txt
requirements: build/requirements.stamp

build/requirements.stamp: requirements.txt
	@mkdir -p build
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt
	@touch $@

netlists: $(NETLISTS)

# generated schematics, committed beside their scripts
generated:
	$(PYTHON) scripts/gen_unit_array.py
	$(PYTHON) scripts/gen_trim_array.py
	$(PYTHON) scripts/gen_thermometer_decoder.py

# unit_array drawn in Magic from the kit's device cells
layout: build/layout/unit_array.gds

build/layout/unit_array.gds: scripts/gen_unit_array_layout.py
	$(PYTHON) scripts/gen_unit_array_layout.py

# committed picture of the layout, drawn by KLayout in batch
layout-png: build/layout/unit_array.gds
	$(PYTHON_EXE) scripts/plot_unit_array_layout.py build/layout/unit_array.gds doc/unit_array_layout.png

rtl: build/rtl/nunitsteer_ctrl.vvp

build/rtl/nunitsteer_ctrl.vvp: rtl/nunitsteer_ctrl.sv
	@mkdir -p build/rtl
	iverilog -g2012 -Wall -o $@ $<

stimuli: build/function.stim build/power.stim build/power_pwl.sp build/trim.stim build/sweep.sp

build/%.stim: measure/stimulus.py | requirements
	@mkdir -p build
	$(PYTHON) measure/stimulus.py $* $@

build/sweep.sp: measure/stimulus.py | requirements
	@mkdir -p build
	$(PYTHON) measure/stimulus.py sweep $@

build/power_pwl.sp: measure/stimulus.py | requirements
	@mkdir -p build
	$(PYTHON) measure/stimulus.py power_pwl $@

# CONTROL LOGIC: the stock OpenROAD flow, typical power, kit-cell netlist for the power bench
FLOW_HOME ?= /opt/orfs/flow
FLOW_RESULTS := build/flow/results/sky130hd/nunitsteer_ctrl/base
FLOW_INPUTS := rtl/nunitsteer_ctrl.sv flow/config.mk flow/constraint.sdc flow/post_cts.tcl
KIT_CELLS := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

flow: build/flow/logic_power.rpt build/flow/nunitsteer_ctrl_cells.spice

# ORFS follows its own steps but not its configuration, so any changed input starts it afresh
build/flow/flow.stamp: $(FLOW_INPUTS)
	rm -rf build/flow/logs build/flow/objects build/flow/reports build/flow/results $@
	@mkdir -p build/flow
	$(MAKE) -C $(FLOW_HOME) DESIGN_CONFIG=$(CURDIR)/flow/config.mk finish > build/flow/orfs.log 2>&1 \
		|| { tail -n 40 build/flow/orfs.log; echo "ORFS failed, see build/flow/orfs.log"; exit 1; }
	@touch $@

build/flow/logic_power.rpt: build/flow/flow.stamp flow/power.tcl
	FLOW_RESULTS=$(FLOW_RESULTS) openroad -no_init -exit flow/power.tcl > $@.tmp 2>&1 \
		|| { cat $@.tmp; exit 1; }
	mv $@.tmp $@

build/flow/nunitsteer_ctrl_cells.spice: build/flow/flow.stamp scripts/netlist_to_spice.py
	$(PYTHON) scripts/netlist_to_spice.py $(FLOW_RESULTS)/6_final.v $(KIT_CELLS) $@

# xschem exits 1 with no netlist when HOME has no .xschem folder
build/xschem/%.spice: xschem/%.sch
	@mkdir -p build/xschem $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory' -o build/xschem -N $*.spice $<
	@grep -q '^\*\*\.subckt $* ' $@ || { echo "no subcircuit $* in $@"; rm -f $@; exit 1; }

test: all
	bash tests/logic/run.sh
	$(PYTHON) -m pytest -q tests

# runs outside CI, recorded in doc/records.md
crossings: all
	bash scripts/records.sh crossings

mismatch_200: all
	bash scripts/records.sh mismatch_200

clean:
	rm -rf build
