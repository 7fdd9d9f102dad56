# nunitsteer build: schematic netlists, generated schematics, tests

PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
PYTHON ?= python3

BLOCKS := unit_array regulating_ota latch_driver trim_array strongarm_comparator thermometer_decoder
NETLISTS := $(BLOCKS:%=build/xschem/%.spice)

PYTHON_EXE ?= python3

.PHONY: all requirements netlists generated layout layout-png rtl stimuli test crossings mismatch_200 model_mismatch plots clean

all: requirements netlists layout rtl stimuli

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

stimuli: build/function.stim build/power.stim build/trim.stim build/sweep.sp

build/%.stim: measure/stimulus.py | requirements
	@mkdir -p build
	$(PYTHON) measure/stimulus.py $* $@

build/sweep.sp: measure/stimulus.py | requirements
	@mkdir -p build
	$(PYTHON) measure/stimulus.py sweep $@

# xschem exits 1 with no netlist when HOME has no .xschem folder
build/xschem/%.spice: xschem/%.sch
	@mkdir -p build/xschem $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory' -o build/xschem -N $*.spice $<
	@grep -q '^\*\*\.subckt $* ' $@ || { echo "no subcircuit $* in $@"; rm -f $@; exit 1; }

# run.sh exits 0 with failed checks, so the figures it prints are checked here
test: all
	@mkdir -p build/logic
	bash -o pipefail -c 'bash tests/logic/run.sh | tee build/logic/figures.txt'
	@awk '/^(failures|unknown_outputs) = / { seen++; if ($$3 != 0) bad = 1 } END { exit (bad || seen != 2) }' build/logic/figures.txt \
		|| { echo "logic benches: a figure is not zero"; exit 1; }
	$(PYTHON) -m pytest -q tests

# datasheet plots from the run folders of one signoff run, named by RUN
RUNS ?= build/signoff/nunitsteer
plots:
	@test -n "$(RUN)" || { echo "make plots RUN='the run named on each plot'"; exit 1; }
	$(PYTHON) scripts/plot_datasheet.py $(RUNS) doc/plots --label "$(RUN)"

# runs outside CI, recorded in doc/records.md
crossings: all
	bash scripts/records.sh crossings

mismatch_200: all
	bash scripts/records.sh mismatch_200

model_mismatch: all
	bash scripts/records.sh model_mismatch

clean:
	rm -rf build
