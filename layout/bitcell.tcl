# bitcell: 6T SRAM cell, SKY130 logic rules, painted by hand.
# 5.6 um wide (one bit-line pitch), 3.1 um high; origin on the cell's vertical axis.
# Mirrored about that axis: the Q half (left, BL) and the QB half (right, BLB) are images, so
# both storage nodes see the same diffusions, gates and contacts. Only the two cross-couple
# wires differ, since mirrored paths must cross on the axis: Q reaches MPD2/MPU2's gate on
# local interconnect, QB reaches MPD1/MPU1's gate on metal 1.
# Columns: NMOS strips outside (PG 0.42/0.3 over PD 0.84/0.3), PMOS strips (PU 0.42/0.3) in
# the n-well stripe down the middle. Rails: VSS (metal 1) along the bottom with a substrate tap
# under each NMOS strip; VDD (metal 1) along the top with the n-well tap; WL on metal 3 over
# the word-line poly; BL, BLB and two VVDD lines on metal 2, vertical.
set cell [expr {[info exists ::env(LAYOUT_CELL)] ? $::env(LAYOUT_CELL) : "bitcell"}]
drc off
snap internal
load $cell -force
proc r {layer x1 y1 x2 y2} {box ${x1}um ${y1}um ${x2}um ${y2}um; paint $layer}
# a rectangle and its image about the axis
proc m {layer x1 y1 x2 y2} {r $layer $x1 $y1 $x2 $y2; r $layer [expr {-$x2}] $y1 [expr {-$x1}] $y2}

set H 3.1
r nwell -1.24 -0.1 1.24 [expr {$H + 0.1}]       ;# PMOS stripe, overlapping the next cell's
# NMOS strip: PD (0.84 wide) below, PG (0.42 wide) above, sharing the storage contact
m ndiff -2.49 0.76 -1.65 1.65
m ndiff -2.07 1.65 -1.65 2.46
m ndc -2.155 0.86 -1.985 1.03                  ;# PD source, VSS
m ndc -1.945 1.46 -1.775 1.63                  ;# storage node
m ndc -1.945 2.21 -1.775 2.38                  ;# bit line
# PMOS strip: PU, source on VVDD below its gate, drain on the storage node above
m pdiff -1.06 0.76 -0.64 1.69
m pdc -0.935 0.86 -0.765 1.03
m pdc -0.935 1.46 -0.765 1.63
# gates: the inverter's gate line crosses PD and PU and ends in a contact near the axis;
# the word line crosses both PG
m poly -2.62 1.10 -0.135 1.40
m poly -0.465 0.80 -0.135 1.40
m pc -0.385 0.88 -0.215 1.05
r poly -2.2 1.85 2.2 2.15
r pc -0.085 1.915 0.085 2.085
# storage nodes on local interconnect (each half), substrate taps and their VSS contacts
m li -2.025 1.46 -0.685 1.63
m li -0.465 0.80 -0.135 1.13
m psd -2.38 0.08 -1.76 0.40
m psc -2.155 0.155 -1.985 0.325
m li -2.155 0.075 -1.985 1.11
m mcon -2.155 0.155 -1.985 0.325
r m1 -2.8 0.07 2.8 0.41                        ;# VSS rail
# cross-couple: Q to the right gate on li, QB to the left gate on metal 1
r li -0.685 1.46 0.465 1.63
r li 0.215 0.80 0.465 1.63
r mcon 0.765 1.46 0.935 1.63
r mcon -0.385 0.88 -0.215 1.05
r m1 -0.445 1.43 0.995 1.66
r m1 -0.445 0.85 -0.155 1.66
# VVDD: PU sources up to the two VVDD lines, joined by a metal-1 strap
m li -0.935 0.78 -0.765 1.11
m mcon -0.935 0.86 -0.765 1.03
m m1 -1.01 0.55 -0.69 1.145
r m1 -1.0 0.55 1.0 0.69
m via1 -0.98 0.825 -0.72 1.085
m m2 -1.0 0 -0.70 $H
# bit lines
m li -1.945 2.13 -1.775 2.46
m mcon -1.945 2.21 -1.775 2.38
m m1 -2.02 2.11 -1.70 2.49
m via1 -1.99 2.17 -1.73 2.43
m m2 -2.02 0 -1.70 $H
# n-well tap and VDD rail
r nsd -0.30 2.70 0.30 3.02
r nsc -0.085 2.775 0.085 2.945
r li -0.085 2.695 0.085 3.025
r mcon -0.085 2.775 0.085 2.945
r m1 -2.8 2.69 2.8 3.03
# word line: poly contact up to metal 3
r li -0.165 1.915 0.165 2.085
r mcon -0.085 1.915 0.085 2.085
r m1 -0.16 1.87 0.16 2.13
r via1 -0.13 1.87 0.13 2.13
if {$cell eq "bitcell"} {
  r m2 -0.2 1.84 0.2 2.16
  r via2 -0.14 1.86 0.14 2.14
  r m3 -2.8 1.82 2.8 2.18
}
