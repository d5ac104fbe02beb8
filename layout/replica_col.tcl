# replica_col: the replica column (cells/replica_col.sch), drawn as col_tile (layout/col_tile.tcl,
# with replica cells) and placed beside the last tile at the far end of the word lines. Rows 0
# to 3 hold the k = 4 cells on RWL, rows 4 to 15 the dummies with their word line on VSS. Two
# metal-2 lines run between the left VVDD line and the axis: RWL (left, from the bottom edge to
# row 3) and the dummies' VSS (right, from below the bottom edge, where it meets cell 0's VSS
# rail by a via, to row 15). Each row's word-line landing goes to one of them on metal 2. The
# word lines WL[15:0] pass through on metal 3 as in a tile, joined to no cell.
set ::env(TILE_CELL) replica_col
source [file dirname [file normalize [info script]]]/col_tile.tcl
unset ::env(TILE_CELL)
proc r {layer x1 y1 x2 y2} {box ${x1}um ${y1}um ${x2}um ${y2}um; paint $layer}
set K 4
for {set i 0} {$i < 16} {incr i} {
  set y [expr {$i * $Hc}]
  r m3 -2.8 [expr {$y + 1.82}] 2.8 [expr {$y + 2.18}]
  if {$i < $K} {
    r m2 -0.55 [expr {$y + 1.84}] 0.2 [expr {$y + 2.16}]
  } else {
    r m2 -0.2 [expr {$y + 1.84}] 0.55 [expr {$y + 2.16}]
  }
}
r m2 -0.55 0 -0.35 [expr {($K - 1) * $Hc + 2.16}]
r m2 0.35 -0.6 0.55 [expr {15 * $Hc + 2.16}]
# the dummies' VSS line meets cell 0's VSS rail below the tile
r m2 0.29 -0.6 0.61 -0.2
r via1 0.32 -0.53 0.58 -0.27
r m1 0.29 -0.6 0.61 0.41
