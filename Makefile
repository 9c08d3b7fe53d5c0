KIT ?= sky130
PDK_ROOT ?= /opt/pdk
CELLS := gelda_comp ladder mux
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
NETLISTS := $(CELLS:%=build/$(KIT)/netlist/%.spice)
LAYOUTS := $(CELLS:%=build/$(KIT)/gds/%.gds)
SIZES := design/$(KIT)/sizes.json
TEMPLATES := $(wildcard lib/gelda/templates/$(KIT)/*)
SIZED := $(patsubst design/%/sizes.json,%,$(wildcard design/*/sizes.json))

.PHONY: all build signoff test unit prove extract tables size agreement variant clean

all: build signoff

build: $(NETLISTS) $(LAYOUTS)

# SIZES AND WRITTEN VIEWS
# gelda size rewrites the committed sizes; gelda write turns them into the schematic, symbol and
# decks, which are committed too.
size:
	./gelda size $(KIT)

WRITTEN := $(foreach cell,$(CELLS),design/$(KIT)/$(cell).sch design/$(KIT)/$(cell).sym) \
  benches/$(KIT)/offset.spice benches/$(KIT)/agreement_offset.spice benches/$(KIT)/decision.spice \
  benches/$(KIT)/supply.spice \
  benches/$(KIT)/mux.spice benches/$(KIT)/offset_source.spice

$(WRITTEN) &: $(SIZES) $(TEMPLATES) lib/gelda/write.tcl lib/gelda/schematic_ladder.tcl lib/gelda/schematic_mux.tcl
	./gelda write $(KIT)

# NETLISTS
# xschem reads HOME/.xschem, and concurrent runs need the in-memory undo store.
build/$(KIT)/netlist/%.spice: design/$(KIT)/%.sch design/$(KIT)/%.sym
	mkdir -p $(HOME)/.xschem $(@D)
	xschem -n -s -q -x -r --rcfile $(XSCHEMRC) \
	  --tcl 'set lvs_netlist 1; set undo_type memory; set bespice_listen_port {}' \
	  -o $(@D) -N $(@F) $< > build/$(KIT)/netlist/$*.xschem.log 2>&1
	grep -q '^.subckt $* ' $@

# LAYOUTS
build/$(KIT)/gds/%.gds: layout/$(KIT)/%.tcl layout/$(KIT)/floorplan.tcl $(SIZES)
	mkdir -p $(@D)
	GELDA_SIZES=$(SIZES) GELDA_GDS=$@ magic -dnull -noconsole -rcfile $(MAGICRC) $< \
	  > build/$(KIT)/gds/$*.magic.log 2>&1 < /dev/null
	test -s $@

# AGREEMENT STUDY
# Five variants sized for their own offset targets, each drawn, extracted and run through
# 40 samples by signoff, then compared with the tool's predictions.
agreement:
	./gelda variants $(KIT)
	for variant in $$(cat build/$(KIT)/variants/names); do \
	  $(MAKE) --no-print-directory variant VARIANT=$$variant || exit 1; \
	done
	./gelda agree $(KIT) -out build/$(KIT)/agreement

variant:
	mkdir -p $(HOME)/.xschem build/$(KIT)/variants/$(VARIANT)/netlist build/$(KIT)/variants/$(VARIANT)/gds
	cd build/$(KIT)/variants/$(VARIANT) && xschem -n -s -q -x -r --rcfile $(XSCHEMRC) \
	  --tcl 'set lvs_netlist 1; set undo_type memory; set bespice_listen_port {}' \
	  -o netlist -N gelda_comp.spice gelda_comp.sch > netlist/xschem.log 2>&1
	grep -q '^.subckt gelda_comp ' build/$(KIT)/variants/$(VARIANT)/netlist/gelda_comp.spice
	GELDA_SIZES=build/$(KIT)/variants/$(VARIANT)/sizes.json \
	  GELDA_GDS=build/$(KIT)/variants/$(VARIANT)/gds/gelda_comp.gds \
	  magic -dnull -noconsole -rcfile $(MAGICRC) layout/$(KIT)/gelda_comp.tcl \
	  > build/$(KIT)/variants/$(VARIANT)/gds/magic.log 2>&1 < /dev/null
	test -s build/$(KIT)/variants/$(VARIANT)/gds/gelda_comp.gds
	signoff run signoff/agreement_$(KIT).toml -D variant=$(VARIANT)
	cp build/signoff/agreement_$(KIT)-$(VARIANT)/spec/values.csv build/$(KIT)/variants/$(VARIANT)/values.csv

signoff: build
	signoff run signoff/stage1_$(KIT).toml

# EXTRACTED NETLIST FOR OUR OWN LAYOUT CHECKS
extract: build
	signoff extract signoff/stage1_$(KIT).toml $(CELLS)

# KIT TABLES
# gelda characterise rewrites the committed tables; make test writes them into build/ and compares.
tables:
	./gelda characterise sky130
	./gelda characterise sg13g2

# TESTS
unit:
	tclsh tests/run.tcl unit

prove: build
	./gelda prove $(KIT)

# make test starts with the target of a plain make on the clean tree, so CI runs the README's
# first command before anything else writes into build/.
test: all
	tclsh tests/run.tcl unit
	./gelda characterise sky130 -out build/sky130/tables
	./gelda characterise sg13g2 -out build/sg13g2/tables
	tclsh tests/run.tcl characterise
	for kit in $(SIZED); do ./gelda size $$kit -out build/$$kit/size || exit 1; done
	tclsh tests/run.tcl size
	./gelda prove $(KIT)
	$(MAKE) --no-print-directory agreement
	signoff extract signoff/stage1_$(KIT).toml $(CELLS)
	tclsh tests/run.tcl unit agreement layout

clean:
	rm -rf build
