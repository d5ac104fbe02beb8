# replica_cell: the bit cell (layout/bitcell.tcl, drawn with LAYOUT_CELL = replica_cell, so without
# its word-line stack above metal 1) with its storage tied: QB, on the right, joins the VVDD
# strap on metal 1 beside the pull-up, so Q holds 0 and the cell pulls RBL low whenever its word
# line is high (cells/replica_cell.sch). The word line's metal-1 landing is left for
# replica_col.tcl, which takes it to RWL or to VSS.
set ::env(LAYOUT_CELL) replica_cell
source [file dirname [file normalize [info script]]]/bitcell.tcl
unset ::env(LAYOUT_CELL)
proc r {layer x1 y1 x2 y2} {box ${x1}um ${y1}um ${x2}um ${y2}um; paint $layer}
r m1 0.69 1.145 0.995 1.43
