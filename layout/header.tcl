# header: the column's PMOS header (cells/header.sch), painted by hand on the bit-line pitch
# (5.6 um wide, 3.8 um high), drawn above the precharge. Four vertical strips, source (VDD) below
# the gate and drain (VVDD) above: MH1, MH2, MH3 0.6/0.18 from the left and the trickle finger
# MH0 0.42/2 at the right. Each gate runs sideways to a poly contact whose stack climbs to its
# own metal-3 line (EN_B[1] 0.95, EN_B[2] 1.6, EN_B[3] 2.25, EN_B[0] 2.9 um; four lines across the
# array). Sources reach the VDD rail (metal 1, with the n-well tap) on local interconnect; drains
# go up on metal 1 to the VVDD bus, which meets the column's two VVDD lines (metal 2) by vias.
set cell header
drc off
snap internal
load $cell -force
proc r {layer x1 y1 x2 y2} {box ${x1}um ${y1}um ${x2}um ${y2}um; paint $layer}
set H 3.8
r nwell -2.8 -0.2 2.8 $H
# VDD rail and n-well tap
r m1 -2.8 0.07 2.8 0.41
r nsd -0.31 0.08 0.13 0.40
r nsc -0.18 0.155 -0.01 0.325
r li -0.18 0.075 -0.01 0.405
r mcon -0.18 0.155 -0.01 0.325
# one finger: strip from x1 to x2 (the width), gate length l; the gate's contact at (cx, cy),
# its stack to the metal-3 line centred at ly
proc finger {x1 x2 l cx cy ly} {
  set y0 0.65
  set xc [expr {($x1 + $x2)/2.0}]
  set g1 [expr {$y0 + 0.285}]; set g2 [expr {$g1 + $l}]
  set d1 [expr {$g2 + 0.055}]; set d2 [expr {$d1 + 0.17}]
  r pdiff $x1 $y0 $x2 [expr {$d2 + 0.06}]
  # source contact, on li down to the rail
  r pdc [expr {$xc - 0.085}] [expr {$y0 + 0.06}] [expr {$xc + 0.085}] [expr {$y0 + 0.23}]
  r li [expr {$xc - 0.085}] 0.075 [expr {$xc + 0.085}] [expr {$y0 + 0.23}]
  r li [expr {$xc - 0.165}] [expr {$y0 + 0.06}] [expr {$xc + 0.165}] [expr {$y0 + 0.23}]
  r mcon [expr {$xc - 0.085}] 0.155 [expr {$xc + 0.085}] 0.325
  # drain contact, on metal 1 up to the VVDD bus
  r pdc [expr {$xc - 0.085}] $d1 [expr {$xc + 0.085}] $d2
  r li [expr {$xc - 0.165}] $d1 [expr {$xc + 0.165}] $d2
  r mcon [expr {$xc - 0.085}] $d1 [expr {$xc + 0.085}] $d2
  r m1 [expr {$xc - 0.145}] [expr {$d1 - 0.06}] [expr {$xc + 0.145}] 3.55
  # gate, running sideways to its contact
  r poly [expr {$x1 - 0.13}] $g1 [expr {$x2 + 0.13}] $g2
  if {$cx < $x1} {
    r poly [expr {$cx - 0.165}] [expr {$cy - 0.135}] [expr {$x1 - 0.13}] [expr {$cy + 0.135}]
  } else {
    r poly [expr {$x2 + 0.13}] [expr {$cy - 0.135}] [expr {$cx + 0.165}] [expr {$cy + 0.135}]
  }
  r poly [expr {$cx - 0.165}] [expr {$cy - 0.135}] [expr {$cx + 0.165}] [expr {$cy + 0.135}]
  r pc [expr {$cx - 0.085}] [expr {$cy - 0.085}] [expr {$cx + 0.085}] [expr {$cy + 0.085}]
  r li [expr {$cx - 0.085}] [expr {$cy - 0.165}] [expr {$cx + 0.085}] [expr {$cy + 0.165}]
  r mcon [expr {$cx - 0.085}] [expr {$cy - 0.085}] [expr {$cx + 0.085}] [expr {$cy + 0.085}]
  r m1 [expr {$cx - 0.16}] [expr {$cy - 0.16}] [expr {$cx + 0.16}] [expr {$cy + 0.16}]
  r via1 [expr {$cx - 0.13}] [expr {$cy - 0.13}] [expr {$cx + 0.13}] [expr {$cy + 0.13}]
  # metal 2 from the contact to the metal-3 line
  r m2 [expr {$cx - 0.16}] [expr {min($cy, $ly) - 0.19}] [expr {$cx + 0.16}] [expr {max($cy, $ly) + 0.19}]
  r via2 [expr {$cx - 0.14}] [expr {$ly - 0.14}] [expr {$cx + 0.14}] [expr {$ly + 0.14}]
}
# metal-3 lines EN_B[1], EN_B[2], EN_B[3], EN_B[0]
array set ly {1 0.95 2 1.6 3 2.25 0 2.9}
foreach k {0 1 2 3} {
  r m3 -2.8 [expr {$ly($k) - 0.17}] 2.8 [expr {$ly($k) + 0.17}]
}
#      x1     x2     l     cx     cy     line
finger -2.5  -1.9   0.18  -1.58  1.025  $ly(1)
finger -1.05 -0.45  0.18  -0.13  1.025  $ly(2)
finger  0.40  1.00  0.18   1.32  1.025  $ly(3)
finger  1.94  2.36  2.0    1.62  2.9    $ly(0)
# VVDD bus and its vias to the column's VVDD lines
r m1 -2.35 3.25 2.35 3.55
foreach s {-1 1} {
  r via1 [expr {$s * 0.85 - 0.13}] 3.27 [expr {$s * 0.85 + 0.13}] 3.53
  r m2 [expr {$s > 0 ? 0.7 : -1.0}] 0 [expr {$s > 0 ? 1.0 : -0.7}] $H
}
