# clamp: the column's retention clamp (cells/clamp.sch), painted by hand on the bit-line pitch
# (5.6 um wide, 2.0 um high), drawn at the top of the tile. MCL 0.84/0.3 is a vertical strip:
# source (VDD) below the gate on local interconnect to the VDD rail, drain above; the gate's
# contact beside the strip joins the drain on local interconnect (diode), and the drain goes up
# on metal 1 to the VVDD bus, which meets the column's two VVDD lines (metal 2).
set cell clamp
drc off
snap internal
load $cell -force
proc r {layer x1 y1 x2 y2} {box ${x1}um ${y1}um ${x2}um ${y2}um; paint $layer}
set H 2.0
r nwell -2.8 -0.2 2.8 $H
# VDD rail and n-well tap
r m1 -2.8 0.07 2.8 0.41
r nsd -0.30 0.08 0.30 0.40
r nsc -0.085 0.155 0.085 0.325
r li -0.085 0.075 0.085 0.405
r mcon -0.085 0.155 0.085 0.325
# MCL: strip at x -2.0, 0.84 wide; gate y 0.835 to 1.135
r pdiff -2.42 0.55 -1.58 1.42
r pdc -2.085 0.61 -1.915 0.78
r li -2.085 0.075 -1.915 0.86
r mcon -2.085 0.155 -1.915 0.325
r poly -2.55 0.835 -1.08 1.135
r poly -1.41 0.82 -1.08 1.15
r pc -1.33 0.9 -1.16 1.07
r pdc -2.085 1.19 -1.915 1.36
# diode: gate contact to drain on li
r li -1.33 0.82 -1.16 1.36
r li -2.165 1.19 -1.16 1.36
r mcon -2.085 1.19 -1.915 1.36
r m1 -2.15 1.13 -1.85 1.85
# VVDD bus and its vias to the column's VVDD lines
r m1 -2.35 1.55 1.15 1.85
foreach s {-1 1} {
  r via1 [expr {$s * 0.85 - 0.13}] 1.57 [expr {$s * 0.85 + 0.13}] 1.83
  r m2 [expr {$s > 0 ? 0.7 : -1.0}] 0 [expr {$s > 0 ? 1.0 : -0.7}] $H
}
