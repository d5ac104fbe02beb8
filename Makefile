# suksleep: build from source. `make netlist` turns each xschem schematic in cells/ into
# build/netlist/NAME.spice, holding that block's own .subckt only (children are netlisted on
# their own and listed to signoff, or .included by the decks). The gate cells (inv, inv_drv,
# nand2, nand3, nor2) take their sizes as parameters, with the symbol's defaults.
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
SCH      := $(wildcard cells/*.sch)
NETLISTS := $(patsubst cells/%.sch,build/netlist/%.spice,$(SCH))

.PHONY: all netlist clean test main
all: netlist seq-netlist

# The tests: the Python measurements' own tests, then the sign-off of every configuration in
# signoff/, all at once (scripts/signoff_all.sh: the drawn ones beside the models one), each
# log printed whole when its run ends (only SIGNOFF PASS is signed off; SIGNOFF OPEN means every
# failure is listed in signoff/pending, which is printed first).
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
test: all
	python3 -m pytest -q tests
	@echo "---- signoff/pending: what is not met or not built yet"; cat signoff/pending
	sh scripts/signoff_all.sh $(CONFIGS)

# The main job: the typical-corner function bench (checkerboard), printing each word written
# and read back as the run reaches it (scripts/main.sh follows the bench's log).
main: all
	sh scripts/main.sh

netlist: $(NETLISTS)

build/netlist/%.spice: cells/%.sch $(wildcard cells/*.sym)
	@mkdir -p build/netlist build/xschem-home/.xschem
	HOME=$(CURDIR)/build/xschem-home xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	  --tcl 'set top_is_subckt 1; set undo_type memory; append XSCHEM_LIBRARY_PATH :$(CURDIR)/cells' \
	  -o $(CURDIR)/build/netlist -N $*.spice.full $<
	sed '/^\* expanding/,$$d' build/netlist/$*.spice.full > $@
	@# A cell with parameters (the gate cells' WN, WP, LG): xschem writes a top-level .subckt line
	@# without them, so add the symbol's template defaults, as xschem does for a child.
	@params="$$(test -f cells/$*.sym && sed -n 's/^template="name=[^ ]* *\(.*\)"$$/\1/p' cells/$*.sym)"; \
	  if [ -n "$$params" ]; then sed -i "0,/^\*\.PININFO/s//+ $$params\n&/" $@; fi
	grep -q '^\.subckt $* ' $@ || { echo "xschem wrote no .subckt $* into $@"; rm -f $@; exit 1; }
	rm -f build/netlist/$*.spice.full

clean:
	rm -rf build
-include mk/*.mk

# The crossings of the specification's ranges (outside CI): each block's shortest bench at the
# corners of crossings/crossings.toml; results, failures too, in docs/crossings.md.
.PHONY: crossings
crossings: all
	sh scripts/crossings.sh
