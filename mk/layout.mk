# The drawn array: Magic Tcl in layout/ builds build/layout/*.mag (never committed).
#   layout       col_tile and replica_col with their leaf cells, and the array of 16 tiles
#   lvs-netlist  build/lvs/TILE.spice: each tile's hand-kept schematic with its children, for LVS
#   layout-png   docs/img/col_tile.png and docs/img/array.png (scripts/plot_layout.py)
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
LAYOUT_SRC := $(wildcard layout/*.tcl)
.PHONY: layout lvs-netlist layout-png
all: layout lvs-netlist
layout: build/layout/array.mag
build/layout/col_tile.mag build/layout/replica_col.mag: build/layout/array.mag

# One Magic session draws every cell (array.tcl sources the tiles, which source their parts) in
# an emptied folder, so that no old .mag is read back under a new drawing.
build/layout/array.mag: $(LAYOUT_SRC)
	rm -rf build/layout && mkdir -p build/layout
	cd build/layout && magic -dnull -noconsole -rcfile $(MAGICRC) $(CURDIR)/layout/save.tcl $(CURDIR)/layout/array.tcl </dev/null > magic.log 2>&1
	@for c in col_tile replica_col array; do test -f build/layout/$$c.mag || { echo "Magic wrote no build/layout/$$c.mag (build/layout/magic.log)"; exit 1; }; done

lvs-netlist: build/lvs/col_tile.spice build/lvs/replica_col.spice
build/lvs/col_tile.spice: build/netlist/col_tile.spice build/netlist/bitcell.spice build/netlist/precharge.spice build/netlist/header.spice build/netlist/clamp.spice
	@mkdir -p build/lvs
	cat $^ > $@
build/lvs/replica_col.spice: build/netlist/replica_col.spice build/netlist/replica_cell.spice build/netlist/precharge.spice build/netlist/header.spice build/netlist/clamp.spice
	@mkdir -p build/lvs
	cat $^ > $@
