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

# The drawn array's extracted wiring capacitance on its long lines (Magic, every coupling kept),
# for docs/notes-layout.md: build/array/caps.txt.
ARRAY_NETS := WL[0] WL[15] RWL BL[0] BLB[0] BL[15] BLB[15] RBL PCH_B EN_B[0] EN_B[1] VVDD[0] VVDD_R
.PHONY: array-caps
array-caps: build/array/caps.txt
build/array/caps.txt: build/layout/array.mag scripts/extract_array.tcl suksleep/netcap.py
	mkdir -p build/array
	cd build/array && magic -dnull -noconsole -rcfile $(MAGICRC) $(CURDIR)/scripts/extract_array.tcl </dev/null > extract.log 2>&1
	python3 -m suksleep.netcap build/array/array.spice $(foreach n,$(ARRAY_NETS),'$(n)') > $@
	cat $@

# The docs' layout pictures (committed): Magic writes build/layout/array.gds, KLayout draws it.
layout-png: build/layout/array.gds scripts/plot_layout.py
	$(PYTHON_EXE) scripts/plot_layout.py build/layout/array.gds docs/img
build/layout/array.gds: build/layout/array.mag scripts/write_gds.tcl
	cd build/layout && magic -dnull -noconsole -rcfile $(MAGICRC) $(CURDIR)/scripts/write_gds.tcl </dev/null > gds.log 2>&1
	@test -f $@ || { echo "Magic wrote no $@ (build/layout/gds.log)"; exit 1; }
