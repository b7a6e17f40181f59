SIZES ?= sizes/first_cut.tcl
CELLS := pair_p pair_n
CONFIGS := column_buffer column_buffer_compact

KIT := $(PDK_ROOT)/ihp-sg13g2/libs.tech
MAGICRC := $(KIT)/magic/ihp-sg13g2.magicrc
XSCHEMRC := $(KIT)/xschem/xschemrc
PYTHON_EXE ?= python3

# xschem needs a .xschem folder in HOME; a private one keeps runs apart
XSCHEM_HOME := build/xschem_home
XSCHEM := HOME=$(abspath $(XSCHEM_HOME)) PDK=ihp-sg13g2 xschem -n -s -q -x --rcfile $(XSCHEMRC)
MAGIC := PDK=ihp-sg13g2 magic -dnull -noconsole -rcfile $(MAGICRC)

SCHEMATICS := $(CELLS:%=build/xschem/%.sch)
NETLISTS := $(CELLS:%=build/cells/%.spice)
LAYOUTS := $(CELLS:%=build/gds/%.gds)

.PHONY: all schematics netlists layout views check-guard-rings tests test signoff kit
.DELETE_ON_ERROR:

all: netlists layout

kit:
	@test -n "$(PDK_ROOT)" || { echo "make: PDK_ROOT is not set" >&2; exit 1; }
	@test -f $(MAGICRC) || { echo "make: no IHP SG13G2 kit at $(KIT)" >&2; exit 1; }

schematics: $(SCHEMATICS)
netlists: $(NETLISTS)
layout: $(LAYOUTS)

build/xschem/%.sch: $(SIZES) lib/emit/schematic.tcl lib/sizer/sizes.tcl bin/aracbs
	tclsh bin/aracbs schematic $(SIZES) $* $@

build/cells/%.spice: build/xschem/%.sch | kit
	@mkdir -p $(XSCHEM_HOME)/.xschem build/cells
	$(XSCHEM) -o build/cells --tcl 'set top_is_subckt 1; set undo_type memory' $< >build/cells/$*.xschem.log 2>&1 \
		|| { cat build/cells/$*.xschem.log >&2; exit 1; }
	@test -s $@ || { echo "make: xschem wrote no netlist for $*" >&2; exit 1; }
	sed -i '/^\*\* sch_path:/d' $@

build/gds/%.gds: layout/pair.tcl lib/sizer/sizes.tcl $(SIZES) | kit
	@mkdir -p build/gds
	@rm -f $@
	CELL=$* SIZES=$(SIZES) GDS=$@ $(MAGIC) layout/pair.tcl </dev/null >build/gds/$*.magic.log 2>&1 \
		|| { cat build/gds/$*.magic.log >&2; exit 1; }
	@test -s $@ || { echo "make: magic wrote no layout for $*" >&2; exit 1; }
	@grep '^layout:' build/gds/$*.magic.log

# copies the built views over the committed ones
views: schematics netlists
	cp $(SCHEMATICS) xschem/
	cp $(NETLISTS) cells/

check-guard-rings: layout
	$(PYTHON_EXE) checks/guard_ring.py $(LAYOUTS)

tests:
	tclsh tests/all.tcl

signoff: all
	@for config in $(CONFIGS); do \
		echo "signoff run signoff/$$config.toml"; \
		signoff run signoff/$$config.toml || exit 1; \
	done

test: tests signoff
