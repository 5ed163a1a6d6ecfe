# wimsar build
SHELL := /bin/bash
export TMPDIR ?= /tmp

CONFIG := signoff/wimsar.toml
PYTHON ?= python3
# a Python with the klayout module, for the layout pictures
PYTHON_EXE ?= python3

XSCHEM_CELLS := comparator_core cutoff_timer comparator
XSCHEM_NETLISTS := $(XSCHEM_CELLS:%=build/xschem/%.spice)

.PHONY: all netlists layouts cosim model convert test measure-tests signoff crossings tone plots flow logic-timing clean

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

# ten conversions at typical, on transistors and on the model
CONVERSION_LOG := build/signoff/wimsar.sim.conversion/spec/conversion/tt/command.log

convert: netlists layouts cosim
	signoff sim $(CONFIG) conversion --corner tt -j 1; status=$$?; \
	  grep -E '^level [0-9]+:' $(CONVERSION_LOG); exit $$status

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

# 64 conversions of a -1 dBFS tone at bin 31, outside CI
# Each corner runs as eight decks of eight conversions, three at a time, because one deck of 64 takes
# too long. The model then converts the same tone with parameters from block runs at the corner.
TONE_CORNERS := tt slow
TONE_CHUNKS := 0 1 2 3 4 5 6 7
TONE_JOBS ?= 3

tone: netlists layouts cosim
	@mkdir -p $(TONE_CORNERS:%=build/tone/%)
	@for corner in $(TONE_CORNERS); do for chunk in $(TONE_CHUNKS); do echo $$corner $$chunk; done; done | \
	  xargs -P $(TONE_JOBS) -n 2 sh -c 'signoff sim tone/tone.toml tone --corner $$0 --at chunk=$$1 -j 1 \
	    --out build/tone/$$0/chunk_$$1 > build/tone/$$0/chunk_$$1.log 2>&1 || { echo "$$0 chunk $$1 failed"; exit 1; }'
	@for corner in $(TONE_CORNERS); do \
	  $(PYTHON) tone/collect.py build/tone/$$corner || exit 1; \
	  figure=$$($(PYTHON) tone/sndr.py build/tone/$$corner/codes.txt) || exit 1; \
	  echo "$$corner, transistors: $$figure"; \
	done
	@for corner in $(TONE_CORNERS); do \
	  signoff sim tone/tone.toml model_tone --corner $$corner --samples 0 -j 1 --out build/tone/$$corner/model \
	    > build/tone/$$corner/model.log 2>&1 || { echo "$$corner model failed"; exit 1; }; \
	  echo "$$corner, model: $$(grep -o 'tone_sndr_db=[-0-9.]*' build/tone/$$corner/model.log)"; \
	done

# datasheet pictures, each from its own run
# signoff runs mismatch samples on every core unless told, so the comparator runs take two.
# The decision run may exit 1, because a DEC edge falls outside the bench's window at low common mode.
# Its plot script marks such an edge and refuses any other missing figure.
PLOTS := build/plots
EXTRACTED := extracted comparator_core and cutoff_timer
PLOT_COMMON_MODES := vcm=0.6,0.3,0.15,0.075,0.005

SAR_LOGIC_GDS := build/flow/results/sky130hd/sar_logic/base/6_final.gds

$(SAR_LOGIC_GDS): flow/config.mk flow/constraint.sdc flow/clock_root.tcl rtl/sar_logic.sv
	flow/run.sh

plots: netlists layouts cosim $(SAR_LOGIC_GDS)
	for cell in $(LAYOUT_CELLS); do $(PYTHON_EXE) doc/render_layout.py build/layout/$$cell.gds doc/$${cell}_layout.png; done
	$(PYTHON_EXE) doc/render_layout.py $(SAR_LOGIC_GDS) doc/sar_logic_layout.png
	signoff sim $(CONFIG) cutoff --corner slow -j 2 --out $(PLOTS)/cutoff
	$(PYTHON) doc/plot_cutoff.py $(PLOTS)/cutoff slow \
	  "signoff sim $(CONFIG) cutoff --corner slow, $(EXTRACTED)" doc/o1_difference.png
	$(PYTHON) doc/plot_codes.py build/tone/tt/codes.txt \
	  "make tone, tt: 64 conversions in 8 chunks of signoff sim tone/tone.toml tone --corner tt --at chunk=K, transistors with $(EXTRACTED)" \
	  doc/codes_vs_input.png
	for corner in tt slow; do \
	  signoff sim $(CONFIG) offset_shift --corner $$corner --samples 10 -j 2 --out $(PLOTS)/offset_shift_$$corner || exit 1; done
	$(PYTHON) doc/plot_offset.py \
	  "signoff sim $(CONFIG) offset_shift --corner tt and slow --samples 10, $(EXTRACTED)" \
	  doc/offset_vs_common_mode.png $(PLOTS)/offset_shift_tt $(PLOTS)/offset_shift_slow
	-signoff sim $(CONFIG) decision --corner slow --samples 0 --at $(PLOT_COMMON_MODES) -j 2 --out $(PLOTS)/decision
	$(PYTHON) doc/plot_decision.py $(PLOTS)/decision \
	  "signoff sim $(CONFIG) decision --corner slow --samples 0 --at $(PLOT_COMMON_MODES), nominal, $(EXTRACTED)" \
	  doc/decision_vs_common_mode.png
	signoff sim $(CONFIG) model_sndr --corner tt -j 3 --out $(PLOTS)/model_sndr
	$(PYTHON) doc/plot_spectrum.py $(PLOTS)/model_sndr/spec/model_sndr/tt_sample_1/tone_codes.txt \
	  "signoff sim $(CONFIG) model_sndr --corner tt, sample 1: model with parameters from block runs, $(EXTRACTED)" \
	  doc/model_spectrum.png
	signoff sim $(CONFIG) energy --corner tt --at $(PLOT_COMMON_MODES) -j 2 --out $(PLOTS)/energy
	$(PYTHON) doc/plot_energy.py $(PLOTS)/energy \
	  "signoff sim $(CONFIG) energy --corner tt --at $(PLOT_COMMON_MODES), $(EXTRACTED)" \
	  doc/energy_vs_common_mode.png

# sar_logic through OpenROAD, outside all
flow:
	flow/run.sh

# routed clock-to-output for d_cosim, committed with its generator
logic-timing:
	flow/run.sh --update-timing

clean:
	rm -rf build
