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
