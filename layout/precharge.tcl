# precharge: bit-line precharge to the column's VVDD and equaliser (cells/precharge.sch), painted
# by hand on the bit-line pitch (5.6 um wide, 2.75 um high), drawn above the top bit cell.
# MPL and MPR (0.42/1) are vertical strips under BL and BLB, drain below their gate, source
# (VVDD) above; MEQ (0.42/0.5) is a strip on the axis, BL below its gate, BLB above. One poly
# gate, 1 um tall over the side strips and 0.5 um over the middle one, carries PCH_B to its
# metal-3 line through a contact stack between BL and VVDD. The n-well tap is on the VDD rail.
set cell precharge
drc off
load $cell -force
proc r {layer x1 y1 x2 y2} {box ${x1}um ${y1}um ${x2}um ${y2}um; paint $layer}
proc m {layer x1 y1 x2 y2} {r $layer $x1 $y1 $x2 $y2; r $layer [expr {-$x2}] $y1 [expr {-$x1}] $y2}
set H 2.75
r nwell -2.8 0 2.8 $H
# MPL / MPR
m pdiff -2.07 0.30 -1.65 2.01
m pdc -1.945 0.40 -1.775 0.57          ;# drain on the bit line
m pdc -1.945 1.77 -1.775 1.94          ;# source on VVDD
# MEQ
r pdiff -0.21 0.30 0.21 1.51
r pdc -0.085 0.40 0.085 0.57           ;# BL
r pdc -0.085 1.27 0.085 1.44           ;# BLB
# gate: 1 um over the side strips, 0.5 um over MEQ
m poly -2.2 0.67 -1.52 1.67
r poly -2.2 0.67 2.2 1.17
r pc -1.41 0.835 -1.24 1.005
# BL: MPL drain and MEQ's lower side to the BL line
r li -2.025 0.40 0.165 0.57
m mcon -1.945 0.40 -1.775 0.57
m m1 -2.02 0.295 -1.70 0.675
m via1 -1.99 0.355 -1.73 0.615
m m2 -2.02 0 -1.70 $H
# BLB: MPR drain (mirrored above) and MEQ's upper side
r li 1.775 0.32 1.945 0.65           ;# MPR's drain (its via stack is the mirrored one above)
r li -0.165 1.27 2.02 1.44
r mcon 1.775 1.27 1.945 1.44
r m1 1.70 1.165 2.02 1.545
r via1 1.73 1.225 1.99 1.485
# VVDD: MPL and MPR sources to the two VVDD lines
m li -2.025 1.77 -0.685 1.94
m mcon -0.935 1.77 -0.765 1.94
m m1 -1.01 1.645 -0.69 2.065
m via1 -0.98 1.725 -0.72 1.985
m m2 -1.0 0 -0.70 $H
# PCH_B: contact stack to metal 3
r li -1.41 0.755 -1.24 1.085
r mcon -1.41 0.835 -1.24 1.005
r m1 -1.455 0.79 -1.195 1.05
r m1 -1.485 0.76 -1.165 1.08
r via1 -1.455 0.79 -1.195 1.05
r m2 -1.505 0.72 -1.145 1.12
r via2 -1.465 0.78 -1.185 1.06
r m3 -2.8 0.74 2.8 1.10
# n-well tap and VDD rail
r nsd -0.30 2.23 0.30 2.55
r nsc -0.085 2.305 0.085 2.475
r li -0.085 2.225 0.085 2.555
r mcon -0.085 2.305 0.085 2.475
r m1 -2.8 2.22 2.8 2.56
