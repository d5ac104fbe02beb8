# array: the 16 column tiles side by side on the 5.6 um bit-line pitch (column c centred at
# x = 5.6 c), and the replica column beside the last, at the far end of the word lines (x = 89.6
# um). Word lines, PCH_B and EN_B[3:0] join from tile to tile on metal 3, VDD and VSS rails on
# metal 1; the bit lines leave at the bottom edge (y = 0) for the column mux.
set here [file dirname [file normalize [info script]]]
source $here/col_tile.tcl
source $here/replica_col.tcl
drc off
snap internal
load array -force
for {set c 0} {$c < 16} {incr c} {
  box 0 0 0 0
  getcell col_tile child 0 0 parent [expr {5.6 * $c}]um 0
}
box 0 0 0 0
getcell replica_col child 0 0 parent [expr {5.6 * 16}]um 0
proc r {layer x1 y1 x2 y2} {box ${x1}um ${y1}um ${x2}um ${y2}um; paint $layer}
proc lab {name layer x1 y1 x2 y2} {r $layer $x1 $y1 $x2 $y2; box ${x1}um ${y1}um ${x2}um ${y2}um; label $name c $layer}
set xr [expr {5.6 * 16}]
# RWL: from the dummy decoder row at the near end (x < 0) along the array's bottom edge on
# metal 3, as long as a word line, up into the replica column's RWL line by a via
r m3 -2.8 -1.3 [expr {$xr - 0.25}] -0.9
r m2 [expr {$xr - 0.55}] -1.3 [expr {$xr - 0.35}] 0.3
r m2 [expr {$xr - 0.59}] -1.285 [expr {$xr - 0.31}] -0.915
r via2 [expr {$xr - 0.59}] -1.24 [expr {$xr - 0.31}] -0.96
lab RWL m3 -2.7 -1.25 -2.4 -0.95
# labels: word lines, PCH_B and EN_B at the near end, bit lines at the bottom edge
set Hc 3.1
set yp [expr {16 * $Hc}]
set yh [expr {$yp + 2.75}]
for {set i 0} {$i < 16} {incr i} {
  set y [expr {$i * $Hc + 2.0}]
  lab WL\[$i\] m3 -2.7 [expr {$y - 0.15}] -2.4 [expr {$y + 0.15}]
}
for {set c 0} {$c < 16} {incr c} {
  set x [expr {5.6 * $c}]
  lab BL\[$c\] m2 [expr {$x - 2.02}] 0 [expr {$x - 1.70}] 0.3
  lab BLB\[$c\] m2 [expr {$x + 1.70}] 0 [expr {$x + 2.02}] 0.3
  lab VVDD\[$c\] m2 [expr {$x - 1.0}] [expr {$yh + 0.5}] [expr {$x - 0.7}] [expr {$yh + 0.8}]
}
lab RBL m2 [expr {$xr - 2.02}] 0 [expr {$xr - 1.70}] 0.3
lab VVDD_R m2 [expr {$xr - 1.0}] [expr {$yh + 0.5}] [expr {$xr - 0.7}] [expr {$yh + 0.8}]
lab PCH_B m3 -2.7 [expr {$yp + 0.77}] -2.4 [expr {$yp + 1.07}]
array set ly {1 0.95 2 1.6 3 2.25 0 2.9}
foreach k {0 1 2 3} {
  set y [expr {$yh + $ly($k)}]
  lab EN_B\[$k\] m3 -2.7 [expr {$y - 0.15}] -2.4 [expr {$y + 0.15}]
}
lab VDD m1 -2.7 [expr {$yh + 0.1}] -2.3 [expr {$yh + 0.38}]
lab VSS m1 -2.7 0.1 -2.3 0.38
