PDK_ROOT ?= /opt/pdk
PDK ?= sky130A
XSCHEMRC := $(PDK_ROOT)/$(PDK)/libs.tech/xschem/xschemrc
BUILD := build

CORE_CELLS := oribias_ref oribias_startup oribias_casbias oribias_filter oribias_mirror
CELLS := $(CORE_CELLS) oribias_ls oribias_lsdn
CELL_NETLISTS := $(CELLS:%=$(BUILD)/xschem/%.spice)
CORE_NETLIST := $(BUILD)/core/oribias_core.spice
SEQ_NETLIST := $(BUILD)/seq/oribias_seq.spice
STDCELLS := $(BUILD)/seq/stdcells.spice
RAMP_SEQUENCER := $(BUILD)/ramp/ramp_seq.vvp
DIP_SEQUENCER := $(BUILD)/ramp/dip_seq.vvp
CODEWAKE_SEQUENCER := $(BUILD)/ramp/codewake_seq.vvp

.PHONY: all build netlists seq ramp test crossings records record-dip model-params datasheet-plots clean \
  schematic-png schematic-check
.DELETE_ON_ERROR:

all: build

build: netlists seq ramp

netlists: $(CELL_NETLISTS) $(CORE_NETLIST)

# The drawn core's schematic: the hand-written core with its leaf cells, in one file
$(CORE_NETLIST): netlist/oribias_core.spice $(CORE_CELLS:%=$(BUILD)/xschem/%.spice)
	@mkdir -p $(@D)
	cat $(CORE_CELLS:%=$(BUILD)/xschem/%.spice) netlist/oribias_core.spice > $@

# xschem fails on parallel starts without its own folder and an in-memory undo
$(BUILD)/xschem/%.spice: xschem/%.sch
	@mkdir -p $(@D) $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	  --tcl 'set top_is_subckt 1; set undo_type memory' -o $(@D) $< > $(@D)/$*.log 2>&1
	@grep -q '^\.subckt $* ' $@ || { echo "xschem wrote no subcircuit for $*"; exit 1; }

seq: $(SEQ_NETLIST) $(STDCELLS)

$(STDCELLS):
	@mkdir -p $(@D)
	echo '.include $(PDK_ROOT)/$(PDK)/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice' > $@

$(SEQ_NETLIST): rtl/oribias_seq.sv rtl/synth.tcl scripts/verilog_to_spice.py
	@mkdir -p $(@D)
	TMPDIR=/tmp yosys -q -l $(@D)/yosys.log -c rtl/synth.tcl
	python3 scripts/verilog_to_spice.py $(@D)/oribias_seq.v \
	  $(PDK_ROOT)/$(PDK)/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice > $@

# The sequencer's testbench and reset test in Icarus, as the seq bench runs them
.PHONY: seq-bench
seq-bench: seq
	bash benches/seq/run.sh

# The ramp and codewake testbenches and the supply-dip record run the sequencer's RTL in
# Icarus under ngspice's d_cosim
ramp: $(RAMP_SEQUENCER) $(CODEWAKE_SEQUENCER) $(DIP_SEQUENCER)

$(RAMP_SEQUENCER): rtl/oribias_seq.sv benches/ramp_lane.sv benches/ramp_seq.sv
	@mkdir -p $(@D)
	iverilog -g2012 -s ramp_seq -o $@ $^

# The codewake bench runs one lane as it is
$(CODEWAKE_SEQUENCER): rtl/oribias_seq.sv benches/ramp_lane.sv
	@mkdir -p $(@D)
	iverilog -g2012 -s ramp_lane -o $@ $^

$(DIP_SEQUENCER): rtl/oribias_seq.sv benches/ramp_lane.sv sweeps/dip_seq.sv
	@mkdir -p $(@D)
	iverilog -g2012 -s dip_seq -o $@ $^

test:
	/usr/bin/python3 -m pytest -q tests

# Process, supply and temperature crossings outside the locked corners, run outside CI.
# Each bench's table lands in build/crossings/BENCH/spec/table.md, failures too.
CROSSING_BENCHES := dc line comp noise loop pd ratio wake

crossings: build
	$(MAKE) -k $(CROSSING_BENCHES:%=crossing-%)

crossing-%:
	@mkdir -p build/crossings
	signoff sim sweeps/crossings.toml $* --out build/crossings/$* > build/crossings/$*.log 2>&1 || true
	@tail -n 20 build/crossings/$*.log

# Parameters of the real-number model at one corner, for a chip's simulations:
# build/model/CORNER/spec/model/CORNER/oribias_params.txt
CORNER ?= tt

model-params: build
	signoff sim signoff/oribias.toml model --corner $(CORNER) --out build/model/$(CORNER)

# Records for the datasheet, too long for CI. Each bench's table and log land in
# build/records, failures too, with the commit and date of the run in build/records/run.txt.
# The supply dips run at the corners of both sign-off configurations (sweeps/dips.toml).
RECORD_BENCHES := temperature wakewave noisespec compcurve filtertau

records: build
	@mkdir -p build/records
	echo "commit $$(git rev-parse --short HEAD)$$(git diff --quiet HEAD -- . || echo ' with changes'), $$(date -u +%Y-%m-%d)" \
	  > build/records/run.txt
	$(MAKE) -k $(RECORD_BENCHES:%=record-%) record-dip

datasheet-plots:
	/usr/bin/python3 scripts/datasheet_plots.py build/records doc

record-%:
	@mkdir -p build/records
	signoff sim sweeps/records.toml $* --out build/records/$* > build/records/$*.log 2>&1 || true
	@tail -n 8 build/records/$*.log

record-dip:
	@mkdir -p build/records
	signoff sim sweeps/dips.toml dip --out build/records/dip > build/records/dip.log 2>&1 || true
	@tail -n 12 build/records/dip.log

clean:
	rm -rf $(BUILD)

# DRAWN CORE
# Magic keeps going after a Tcl error, so the old GDS goes first and the log is checked.
LAYOUT := $(BUILD)/layout/oribias_core.gds
MAGICRC := $(PDK_ROOT)/$(PDK)/libs.tech/magic/$(PDK).magicrc
PYTHON_EXE ?= python3
.PHONY: layout layout-png
build: layout

layout: $(LAYOUT)

$(LAYOUT): layout/oribias_core.tcl
	@mkdir -p $(@D)
	rm -f $@
	LAYOUT_OUT=$(@D) magic -dnull -noconsole -rcfile $(MAGICRC) layout/oribias_core.tcl \
	  < /dev/null > $(@D)/magic.log 2>&1
	@! grep -q '^Error' $(@D)/magic.log || { grep '^Error' $(@D)/magic.log; rm -f $@; exit 1; }
	@test -s $@ || { echo "magic wrote no $@"; exit 1; }

layout-png: doc/oribias_core_layout.png

doc/oribias_core_layout.png: $(LAYOUT) scripts/layout_png.py
	$(PYTHON_EXE) scripts/layout_png.py $< $@

# SEQUENCER FLOW
# The kit's OpenROAD flow places and routes the sequencer in build/flow.
FLOW_RESULT := $(BUILD)/flow/results/sky130hd/oribias_seq/base/6_final.odb
.PHONY: flow
build: flow

flow: $(FLOW_RESULT)

$(FLOW_RESULT): rtl/oribias_seq.sv flow/config.mk flow/oribias_seq.sdc flow/run.sh
	flow/run.sh

# SCHEMATIC DRAWINGS
# Made by hand, outside CI. Needs Debian's librsvg2-bin and pngquant besides xschem.
SCHEMATIC_PNGS := $(CELLS:%=doc/schematic_%.png)

schematic-png: $(SCHEMATIC_PNGS)

doc/schematic_%.png: xschem/%.sch scripts/schematic_png.py
	@mkdir -p $(HOME)/.xschem
	python3 scripts/schematic_png.py --rcfile $(XSCHEMRC) $< $@

# Each cell's netlist against the one drawn at BASE: same ports in the same order,
# same devices and parameters, same connections (inner nets may be renamed).
BASE ?= f6e9a1a
BASE_DIR := $(BUILD)/xschem_base

schematic-check: $(CELL_NETLISTS)
	@rm -rf $(BASE_DIR); mkdir -p $(BASE_DIR) $(HOME)/.xschem
	@status=0; for cell in $(CELLS); do \
	  git show $(BASE):xschem/$$cell.sch > $(BASE_DIR)/$$cell.sch && \
	  xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1; set undo_type memory' \
	    -o $(BASE_DIR) $(BASE_DIR)/$$cell.sch > $(BASE_DIR)/$$cell.log 2>&1 && \
	  python3 scripts/compare_netlists.py $(BASE_DIR)/$$cell.spice $(BUILD)/xschem/$$cell.spice $$cell \
	  || status=1; \
	done; exit $$status
