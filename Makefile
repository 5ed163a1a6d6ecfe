# wimsar build
SHELL := /bin/bash
export TMPDIR ?= /tmp

CONFIG := signoff/wimsar.toml
PYTHON ?= python3

XSCHEM_CELLS := comparator_core cutoff_timer comparator
XSCHEM_NETLISTS := $(XSCHEM_CELLS:%=build/xschem/%.spice)

.PHONY: all netlists cosim convert test measure-tests signoff clean

all: netlists cosim convert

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

# ten conversions at typical
CONVERSION_LOG := build/signoff/wimsar.sim.conversion/spec/conversion/tt/run.log

convert: netlists cosim
	signoff sim $(CONFIG) conversion --corner tt; status=$$?; \
	  grep -E '^conversion [0-9]+ code' $(CONVERSION_LOG); exit $$status

measure-tests:
	$(PYTHON) -m pytest -q tests

# every configuration in signoff/
signoff: netlists cosim
	@set -e; for config in $(filter-out %.limits.toml,$(wildcard signoff/*.toml)); do \
	  echo "signoff run $$config"; signoff run $$config; done

test: netlists cosim measure-tests signoff

clean:
	rm -rf build
