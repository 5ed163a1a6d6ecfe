# wimsar build
SHELL := /bin/bash
export TMPDIR ?= /tmp

CONFIG := signoff/wimsar.toml
PYTHON ?= python3
# a Python with the klayout module, for the layout pictures
PYTHON_EXE ?= python3

XSCHEM_CELLS := comparator_core cutoff_timer comparator
XSCHEM_NETLISTS := $(XSCHEM_CELLS:%=build/xschem/%.spice)

.PHONY: all netlists layouts cosim model convert test measure-tests signoff crossings plots flow logic-timing clean

LAYOUT_CELLS := comparator_core cutoff_timer
LAYOUTS := $(LAYOUT_CELLS:%=build/layout/%.gds)
MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

all: netlists layouts cosim model convert

netlists: $(XSCHEM_NETLISTS) cells/cdac.spice

# xschem schematics
build/xschem/%.spice: xschem/%.sch $(wildcard xschem/*.sym) xschem/xschemrc
	@mkdir -p build/xschem $(HOME)/.xschem
	xschem --rcfile xschem/xschemrc -n -s -q -x --tcl 'set undo_type memory; set top_is_subckt 1' \
	  -o $(CURDIR)/build/xschem -N $*.spice $<
	@test -s $@

# capacitor array, typed out by its script
cells/cdac.spice cells/dac_side.spice &: cells/cdac.py
	$(PYTHON) cells/cdac.py cells

# Magic layouts, GDS only
# Magic carries on past a Tcl error, so the old GDS goes first and the new one must appear.
layouts: $(LAYOUTS)

build/layout/%.gds: layout/%.tcl layout/draw.tcl
	@mkdir -p build/layout
	rm -f $@
	cd build/layout && $(MAGIC) $(CURDIR)/layout/$*.tcl $(CURDIR)/$@ > $*.log 2>&1 < /dev/null
	@if grep -q 'Error parsing' build/layout/$*.log; then grep 'Error parsing' build/layout/$*.log; exit 1; fi
	@test -s $@

# SAR logic for d_cosim
# vlnggen names its library after the first .v source and so writes a bare .so for
# SystemVerilog sources. We build in a clean folder and rename that file.
VLNGGEN ?= $(dir $(shell command -v ngspice))../share/ngspice/scripts/vlnggen

cosim: build/cosim/sar_cosim.so

build/cosim/sar_cosim.so: rtl/sar_logic.sv rtl/sar_cosim.sv
	rm -rf build/cosim
	mkdir -p build/cosim
	cd build/cosim && ngspice -b $(VLNGGEN) $(CURDIR)/rtl/sar_cosim.sv $(CURDIR)/rtl/sar_logic.sv
	mv build/cosim/.so $@
	@test -s $@

# real-number model testbench in Icarus
MODEL_SOURCES := model/sar_adc_model.sv rtl/sar_logic.sv model/model_tb.sv

model: build/model/model_tb.vvp

build/model/model_tb.vvp: $(MODEL_SOURCES)
	@mkdir -p build/model
	iverilog -g2012 -Wall -Wno-timescale -o $@ $(MODEL_SOURCES)

# ten conversions at typical
CONVERSION_LOG := build/signoff/wimsar.sim.conversion/spec/conversion/tt/run.log

convert: netlists cosim
	signoff sim $(CONFIG) conversion --corner tt; status=$$?; \
	  grep -E '^conversion [0-9]+ code' $(CONVERSION_LOG); exit $$status

measure-tests:
	$(PYTHON) -m pytest -q tests

# every configuration in signoff/
signoff: netlists layouts cosim
	@set -e; for config in $(filter-out %.limits.toml,$(wildcard signoff/*.toml)); do \
	  echo "signoff run $$config"; signoff run $$config; done

test: netlists layouts cosim measure-tests signoff

# each block's shortest bench at the crossings, outside CI
CROSSINGS := fast_hot_low_supply slow_cold_passives_low fast_hot_passives_high
CROSSING_BENCHES := switch track dac_settle cdac energy cutoff noise conversion

crossings: netlists layouts cosim
	@mkdir -p build/crossings
	@for corner in $(CROSSINGS); do \
	  signoff sim crossings/crossings.toml $(CROSSING_BENCHES) --corner $$corner \
	    --out build/crossings/$$corner > build/crossings/$$corner.log 2>&1 & \
	done; wait
	@grep -h '^row' $(CROSSINGS:%=build/crossings/%.log)

# datasheet pictures: the O1 difference at slow from its own cutoff run, and the layouts
SAR_LOGIC_GDS := build/flow/results/sky130hd/sar_logic/base/6_final.gds

$(SAR_LOGIC_GDS): flow/config.mk flow/constraint.sdc flow/clock_root.tcl rtl/sar_logic.sv
	flow/run.sh

plots: netlists layouts cosim $(SAR_LOGIC_GDS)
	for cell in $(LAYOUT_CELLS); do $(PYTHON_EXE) doc/render_layout.py build/layout/$$cell.gds doc/$${cell}_layout.png; done
	$(PYTHON_EXE) doc/render_layout.py $(SAR_LOGIC_GDS) doc/sar_logic_layout.png
	signoff sim $(CONFIG) cutoff --corner slow --out build/plots/cutoff
	$(PYTHON) doc/plot_cutoff.py build/plots/cutoff slow \
	  "signoff sim $(CONFIG) cutoff --corner slow, extracted comparator_core and cutoff_timer" doc/o1_difference.png

# sar_logic through OpenROAD, outside all
flow:
	flow/run.sh

# routed clock-to-output for d_cosim, committed with its generator
logic-timing:
	flow/run.sh --update-timing

clean:
	rm -rf build
