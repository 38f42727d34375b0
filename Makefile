FANINS := 4 8 16
CELLS := $(foreach n,$(FANINS),epidom_or$(n)_fb_1)
GDS := $(CELLS:%=build/gds/%.gds)
LEF := $(CELLS:%=build/lef/%.lef)
PYTHON ?= python3
KLAYOUT ?= klayout

.PHONY: all gds lef extract signoff test update clean

all: signoff

gds: $(GDS)

build/gds/epidom_or%_fb_1.gds: layout/or_fb.rb layout/frame.rb
	@mkdir -p $(@D)
	$(KLAYOUT) -zz -rd fanin=$* -rd out=$@ -r layout/or_fb.rb

lef: $(LEF)

build/lef/%.lef: build/gds/%.gds epidom/lef.py
	$(PYTHON) -m epidom.lef $< --out build/lef

extract: gds lef
	signoff extract signoff/epidom.toml

signoff: extract
	signoff run signoff/epidom.toml

test:
	$(PYTHON) -m pytest -q

# refresh the committed views from a fresh build
update: lef
	cp $(LEF) lef/

clean:
	rm -rf build
