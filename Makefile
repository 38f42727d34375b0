FANINS := 4 8 16
CELLS := $(foreach n,$(FANINS),epidom_or$(n)_fb_1)
GDS := $(CELLS:%=build/gds/%.gds)
LEF := $(CELLS:%=build/lef/%.lef)
NETLISTS := $(CELLS:%=build/extracted/%.spice)
LIBRARIES := epidom_tt_1p20V_25C epidom_ss_1p08V_125C
LIB := $(LIBRARIES:%=build/lib/%.lib)
VERILOG := $(CELLS:%=build/verilog/%.v)
QA := $(CELLS:%=build/qa/%.pass)
PYTHON ?= python3
KLAYOUT ?= klayout
WORKERS ?= $(shell nproc)

.PHONY: all gds lef extract qa lib verilog signoff test update clean

all: qa signoff

gds: $(GDS)

build/gds/epidom_or%_fb_1.gds: layout/or_fb.rb layout/frame.rb
	@mkdir -p $(@D)
	$(KLAYOUT) -zz -rd fanin=$* -rd out=$@ -r layout/or_fb.rb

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

signoff: extract lib verilog
	signoff run signoff/epidom.toml

test:
	$(PYTHON) -m pytest -q

# refresh the committed views from a fresh build
update: lef lib
	cp $(LEF) lef/
	cp $(LIB) lib/
	$(PYTHON) -m epidom.verilog lib/epidom_tt_1p20V_25C.lib --out verilog

clean:
	rm -rf build
