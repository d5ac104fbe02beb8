# col_tile: one column (cells/col_tile.sch) on the bit-line pitch, 5.6 um wide and 58.15 um
# high: 16 bit cells stacked from y = 0 (3.1 um each, cell 0 at the bottom, where the bit lines
# leave for the column mux), the precharge above them, the header, then the clamp at the top.
# Every part carries the column's two VVDD lines (metal 2) at the same x, so VVDD runs the
# whole tile and is labelled. Word lines, PCH_B and EN_B[3:0] are metal-3 lines across the
# tile; BL and BLB are metal 2 from the bottom edge to the precharge. VDD rails (metal 1, each
# with its n-well tap) and VSS rails (metal 1, with substrate taps) run across the tile and
# join the neighbours' in the array.
set here [file dirname [file normalize [info script]]]
set tile [expr {[info exists ::env(TILE_CELL)] ? $::env(TILE_CELL) : "col_tile"}]
set leaf [expr {$tile eq "col_tile" ? "bitcell" : "replica_cell"}]
foreach part [list $leaf precharge header clamp] {
  if {[lsearch [cellname list allcells] $part] < 0} { source $here/$part.tcl }
}
drc off
snap internal
load $tile -force
proc r {layer x1 y1 x2 y2} {box ${x1}um ${y1}um ${x2}um ${y2}um; paint $layer}
# a port: a small piece of metal in this cell over the part's own, labelled
proc pin {name layer x1 y1 x2 y2 {n 0}} {
  r $layer $x1 $y1 $x2 $y2
  box ${x1}um ${y1}um ${x2}um ${y2}um
  label $name c $layer
  if {$n > 0} { port make $n }
}
set Hc 3.1
for {set i 0} {$i < 16} {incr i} {
  box 0 0 0 0
  getcell $leaf child 0 0 parent 0 [expr {$i * $Hc}]um
}
set yp [expr {16 * $Hc}]
set yh [expr {$yp + 2.75}]
set yk [expr {$yh + 3.8}]
box 0 0 0 0; getcell precharge child 0 0 parent 0 ${yp}um
box 0 0 0 0; getcell header child 0 0 parent 0 ${yh}um
box 0 0 0 0; getcell clamp child 0 0 parent 0 ${yk}um
# Supply straps on metal 4, one a side of the axis in the gaps between the BL and VVDD lines:
# VSS at x = -1.35 meets every cell's VSS rail, VDD at x = 1.35 every VDD rail (cells,
# precharge, header, clamp), each by a stack of vias from metal 1, so no device reaches its
# supply through the well or the substrate alone.
proc stack {x y} {
  r m1 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
  r via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
  r m2 [expr {$x - 0.185}] [expr {$y - 0.215}] [expr {$x + 0.185}] [expr {$y + 0.215}]
  r via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
  r m3 [expr {$x - 0.35}] [expr {$y - 0.18}] [expr {$x + 0.35}] [expr {$y + 0.18}]
  r via3 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
}
for {set i 0} {$i < 16} {incr i} {
  stack -1.35 [expr {$i * $Hc + 0.24}]
  stack 1.35 [expr {$i * $Hc + 2.86}]
}
stack 1.35 [expr {$yp + 2.39}]
stack 1.35 [expr {$yh + 0.24}]
r m3 1.0 [expr {$yp + 2.21}] 1.7 [expr {$yh + 0.42}]   ;# the precharge's and header's pads, too close to stand apart
stack 1.35 [expr {$yk + 0.24}]
r m4 -1.55 0.04 -1.15 [expr {15 * $Hc + 0.44}]
r m4 1.15 2.66 1.55 [expr {$yk + 0.44}]

# ports (and the VVDD label), in the schematic's order
set bl [expr {$tile eq "col_tile" ? "BL" : "RBL"}]
set n 0
pin $bl m2 -2.02 0 -1.70 0.3 [incr n]
if {$tile eq "col_tile"} {
  pin BLB m2 1.70 0 2.02 0.3 [incr n]
} else {
  pin RBLB m2 1.70 0 2.02 0.3
  pin RWL m2 -0.55 0 -0.35 0.3 [incr n]
}
for {set i 15} {$i >= 0} {incr i -1} {
  set y [expr {$i * $Hc + 2.0}]
  pin WL\[$i\] m3 -2.7 [expr {$y - 0.15}] -2.4 [expr {$y + 0.15}] [incr n]
}
pin PCH_B m3 -2.7 [expr {$yp + 0.77}] -2.4 [expr {$yp + 1.07}] [incr n]
array set ly {1 0.95 2 1.6 3 2.25 0 2.9}
foreach k {3 2 1 0} {
  set y [expr {$yh + $ly($k)}]
  pin EN_B\[$k\] m3 -2.7 [expr {$y - 0.15}] -2.4 [expr {$y + 0.15}] [incr n]
}
pin VDD m1 2.3 [expr {$yh + 0.1}] 2.7 [expr {$yh + 0.38}] [incr n]
pin VSS m1 2.3 0.1 2.7 0.38 [incr n]
pin VVDD m2 -1.0 [expr {$yh + 0.5}] -0.7 [expr {$yh + 0.8}]
