# suksleep: build from source. `make netlist` turns each xschem schematic in cells/ into
# build/netlist/NAME.spice, holding that block's own .subckt only (children are netlisted on
# their own and listed to signoff, or .included by the decks).
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
SCH      := $(wildcard cells/*.sch)
NETLISTS := $(patsubst cells/%.sch,build/netlist/%.spice,$(SCH))

.PHONY: all netlist clean
all: netlist

netlist: $(NETLISTS)

build/netlist/%.spice: cells/%.sch $(wildcard cells/*.sym)
	@mkdir -p build/netlist build/xschem-home/.xschem
	HOME=$(CURDIR)/build/xschem-home xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	  --tcl 'set top_is_subckt 1; set undo_type memory; append XSCHEM_LIBRARY_PATH :$(CURDIR)/cells' \
	  -o $(CURDIR)/build/netlist -N $*.spice.full $<
	sed '/^\* expanding/,$$d' build/netlist/$*.spice.full > $@
	grep -q '^\.subckt $* ' $@ || { echo "xschem wrote no .subckt $* into $@"; rm -f $@; exit 1; }
	rm -f build/netlist/$*.spice.full

clean:
	rm -rf build
-include mk/*.mk
