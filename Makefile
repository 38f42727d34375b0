PYTHON ?= python3
KLAYOUT ?= klayout
WORKERS ?= $(shell nproc)

# CELLS and each cell's macro, fan-in and drive, from the cell table
include build/cells.mk

GDS := $(CELLS:%=build/gds/%.gds)
LEF := $(CELLS:%=build/lef/%.lef)
NETLISTS := $(CELLS:%=build/extracted/%.spice)
LIBRARIES := epidom_tt_1p20V_25C epidom_ss_1p08V_125C
LIB := $(LIBRARIES:%=build/lib/%.lib)
VERILOG := $(CELLS:%=build/verilog/%.v)
QA := $(CELLS:%=build/qa/%.pass)

.PHONY: all gds lef extract qa lib verilog block twin block-cells block-sim block-timing signoff study test update clean

all: qa block-timing signoff

build/cells.mk: cells/cells.txt epidom/cells.py
	$(PYTHON) -m epidom.cells make --out $@

gds: $(GDS)

.SECONDEXPANSION:
build/gds/%.gds: $$(MACRO_$$*) layout/frame.rb layout/nand_keeper.rb
	@mkdir -p $(@D)
	$(KLAYOUT) -zz -rd cell=$* -rd fanin=$(FANIN_$*) -rd drive=$(DRIVE_$*) -rd out=$@ -r $(MACRO_$*)

lef: $(LEF)

build/lef/%.lef: build/gds/%.gds epidom/lef.py
	$(PYTHON) -m epidom.lef $< --out build/lef

extract: $(NETLISTS)

$(NETLISTS) &: $(GDS) $(LEF) $(CELLS:%=cells/%.spice)
	signoff extract signoff/epidom.toml

# domino structure of the extracted netlists; the report stays in build/qa/ when a check fails
qa: $(QA)

build/qa/%.pass: build/extracted/%.spice qa/domino.rb
	$(KLAYOUT) -b -r qa/domino.rb -rd netlist=$< -rd report=build/qa/$*.txt
	@touch $@

# characterised from the extracted netlists, which signoff's arcs check simulates again
lib: $(LIB)

$(LIB) &: $(NETLISTS) epidom/characterise.py epidom/liberty.py epidom/measure.py epidom/spice.py
	$(PYTHON) -m epidom.characterise $(CELLS) --workers $(WORKERS) --out build/lib

# the models follow the committed typical Liberty
verilog: $(VERILOG)

$(VERILOG) &: lib/epidom_tt_1p20V_25C.lib epidom/verilog.py
	$(PYTHON) -m epidom.verilog lib/epidom_tt_1p20V_25C.lib --out build/verilog

# placed and routed with OpenROAD-flow-scripts; one seed, every core
FLOW_HOME ?= /opt/orfs/flow
OR_SEED ?= 42
BLOCK_VIEWS := 6_final.odb 6_final.gds 6_final.v 6_final.spef 6_final.sdc
BLOCK_SOURCES := block/block.sdc block/config.mk block/dont_touch.tcl block/cts.tcl cells/cells.txt
BLOCK := build/epidom_block/6_final.odb
TWIN := build/kit_block/6_final.odb

# $(call flow,DESIGN,CONFIG); yosys-abc can hang on a long TMPDIR
define flow
	rm -rf build/$(1)/flow && mkdir -p build/$(1)/flow
	TMPDIR=/tmp $(MAKE) -C build/$(1)/flow -f $(FLOW_HOME)/Makefile DESIGN_CONFIG=$(CURDIR)/block/$(2) \
		OR_SEED=$(OR_SEED) NUM_CORES=$(WORKERS)
	cp $(addprefix build/$(1)/flow/results/ihp-sg13g2/$(1)/base/,$(BLOCK_VIEWS)) build/$(1)/
endef

block: $(BLOCK)

$(BLOCK): block/epidom_block.v $(BLOCK_SOURCES) $(GDS) $(CELLS:%=lef/%.lef) lib/epidom_tt_1p20V_25C.lib lib/epidom_ss_1p08V_125C.lib
	$(call flow,epidom_block,config.mk)

# every library cell must survive synthesis and the flow's buffer removal
block-cells: $(BLOCK)
	$(PYTHON) -m epidom.block_cells build/epidom_block/6_final.v

twin: $(TWIN)

$(TWIN): block/kit_block.v block/block.sdc block/twin.mk
	$(call flow,kit_block,twin.mk)

# gate-level runs of both routed blocks with OpenSTA delays, one folder per
# design and corner; the activity feeds the power estimate of block-timing
BLOCK_SIMS := $(foreach design,epidom_block kit_block,$(foreach corner,tt ss,block-sim/$(design)/$(corner)))

block-sim: $(BLOCK_SIMS)

$(BLOCK_SIMS): block-sim/%: $(BLOCK) $(TWIN) block/testbench.v epidom/block_sim.py
	$(PYTHON) -m epidom.block_sim --design $(*D) --corner $(*F) --vcd build/$(*D)/sim_$(*F)/activity.vcd

# OpenSTA on both routed blocks at both corners, then the side-by-side table
BLOCK_TIMINGS := $(foreach design,epidom_block kit_block,$(foreach corner,tt ss,block-timing/$(design)/$(corner)))

block-timing: $(BLOCK_TIMINGS)
	$(PYTHON) -m epidom.block_timing compare --out build/block_comparison.rst

.PHONY: $(BLOCK_SIMS) $(BLOCK_TIMINGS)

$(BLOCK_TIMINGS): block-timing/%: block-sim block/timing.tcl epidom/block_timing.py
	$(PYTHON) -m epidom.block_timing --design $(*D) --corner $(*F)

signoff: extract lib verilog block-cells
	signoff run signoff/epidom.toml

# keeper sweeps of the three topologies on schematics, outside the sign-off run;
# the OR8 target is the drawn OR8, so the extracted netlists come first
study: $(NETLISTS)
	$(PYTHON) -m epidom.study --workers $(WORKERS) --out build/study --doc doc/study.rst

test:
	$(PYTHON) -m pytest -q

# refresh the committed views from a fresh build
update: lef lib
	cp $(LEF) lef/
	cp $(LIB) lib/
	$(PYTHON) -m epidom.verilog lib/epidom_tt_1p20V_25C.lib --out verilog

clean:
	rm -rf build
