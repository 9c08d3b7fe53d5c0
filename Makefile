KIT ?= sky130
PDK_ROOT ?= /opt/pdk
CELLS := gelda_comp
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
NETLISTS := $(CELLS:%=build/$(KIT)/netlist/%.spice)
LAYOUTS := $(CELLS:%=build/$(KIT)/gds/%.gds)

.PHONY: all build signoff test unit prove extract tables clean

all: build signoff

build: $(NETLISTS) $(LAYOUTS)

# NETLISTS
# xschem reads HOME/.xschem, and concurrent runs need the in-memory undo store.
build/$(KIT)/netlist/%.spice: design/$(KIT)/%.sch design/$(KIT)/%.sym
	mkdir -p $(HOME)/.xschem $(@D)
	xschem -n -s -q -x -r --rcfile $(XSCHEMRC) \
	  --tcl 'set lvs_netlist 1; set undo_type memory; set bespice_listen_port {}' \
	  -o $(@D) -N $(@F) $< > build/$(KIT)/netlist/$*.xschem.log 2>&1
	grep -q '^.subckt $* ' $@

# LAYOUTS
build/$(KIT)/gds/%.gds: layout/$(KIT)/%.tcl
	mkdir -p $(@D)
	magic -dnull -noconsole -rcfile $(MAGICRC) $< > build/$(KIT)/gds/$*.magic.log 2>&1 < /dev/null
	test -s $@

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

test: build
	tclsh tests/run.tcl unit
	./gelda characterise sky130 -out build/sky130/tables
	./gelda characterise sg13g2 -out build/sg13g2/tables
	tclsh tests/run.tcl characterise
	./gelda prove $(KIT)
	signoff run signoff/stage1_$(KIT).toml
	signoff extract signoff/stage1_$(KIT).toml $(CELLS)
	tclsh tests/run.tcl unit agreement layout

clean:
	rm -rf build
