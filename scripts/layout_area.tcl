# The drawn cells' bounding boxes and areas (make layout-area), for the datasheet: Magic loads
# each cell from build/layout/ and prints its top cell's bounding box in micrometres.
foreach c {col_tile replica_col array} {
  load $c
  select top cell
  set bb [box values]
  set s [cif scale out]
  set w [expr {([lindex $bb 2] - [lindex $bb 0]) * $s}]
  set h [expr {([lindex $bb 3] - [lindex $bb 1]) * $s}]
  puts [format "area %s: %.2f um wide, %.2f um high, %.1f um2" $c $w $h [expr {$w * $h}]]
}
quit -noprompt
