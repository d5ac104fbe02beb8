v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {replica_cell: hand-kept schematic; LVS compares layout/replica_cell.tcl's drawing with it. A bit cell with QB tied to VVDD, so Q holds 0 and the cell discharges RBL when WL rises.} -1200 -500 0 0 0.25 0.25 {}
C {iopin.sym} -1200 40 0 0 {name=p1 lab=RBL}
C {iopin.sym} -1200 80 0 0 {name=p2 lab=RBLB}
C {ipin.sym} -1200 120 0 0 {name=p3 lab=WL}
C {iopin.sym} -1200 160 0 0 {name=p4 lab=VVDD}
C {iopin.sym} -1200 200 0 0 {name=p5 lab=VDD}
C {iopin.sym} -1200 240 0 0 {name=p6 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=MPG1 L=0.3 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=RBL}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=WL}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=Q}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=VSS}
T {MPG1: 0.42/0.3, as the bit cell's pass gate: the replica's read current tracks the array's} -20 50 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 420 0 0 0 {name=MPD1 L=0.3 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 440 -30 0 0 {name=l5 lab=Q}
C {lab_pin.sym} 400 0 0 0 {name=l6 lab=VVDD}
C {lab_pin.sym} 440 30 0 0 {name=l7 lab=VSS}
C {lab_pin.sym} 440 0 0 0 {name=l8 lab=VSS}
T {MPD1: 0.84/0.3, as the bit cell's pull-down, gate tied to VVDD (storage tied)} 400 50 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 840 0 0 0 {name=MPU1 L=0.3 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 860 30 0 0 {name=l9 lab=Q}
C {lab_pin.sym} 820 0 0 0 {name=l10 lab=VVDD}
C {lab_pin.sym} 860 -30 0 0 {name=l11 lab=VVDD}
C {lab_pin.sym} 860 0 0 0 {name=l12 lab=VDD}
T {MPU1: 0.42/0.3, as the bit cell's pull-up, held off: same junctions on Q} 820 50 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1260 0 0 0 {name=MPG2 L=0.3 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1280 -30 0 0 {name=l13 lab=RBLB}
C {lab_pin.sym} 1240 0 0 0 {name=l14 lab=WL}
C {lab_pin.sym} 1280 30 0 0 {name=l15 lab=VVDD}
C {lab_pin.sym} 1280 0 0 0 {name=l16 lab=VSS}
T {MPG2: 0.42/0.3, as the bit cell's other pass gate, onto the tied QB} 1240 50 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1680 0 0 0 {name=MPD2 L=0.3 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1700 -30 0 0 {name=l17 lab=VVDD}
C {lab_pin.sym} 1660 0 0 0 {name=l18 lab=Q}
C {lab_pin.sym} 1700 30 0 0 {name=l19 lab=VSS}
C {lab_pin.sym} 1700 0 0 0 {name=l20 lab=VSS}
T {MPD2: 0.84/0.3, as the other pull-down; gate on Q = 0, off} 1660 50 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 2100 0 0 0 {name=MPU2 L=0.3 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 30 0 0 {name=l21 lab=VVDD}
C {lab_pin.sym} 2080 0 0 0 {name=l22 lab=Q}
C {lab_pin.sym} 2120 -30 0 0 {name=l23 lab=VVDD}
C {lab_pin.sym} 2120 0 0 0 {name=l24 lab=VDD}
T {MPU2: 0.42/0.3, as the other pull-up; shorted by the tie} 2080 50 0 0 0.15 0.15 {}
