v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {precharge: hand-kept schematic; LVS compares layout/precharge.tcl's drawing with it. Bit-line precharge to the column's VVDD and equaliser, on while PCH_B is low.} -1200 -500 0 0 0.25 0.25 {}
C {iopin.sym} -1200 40 0 0 {name=p1 lab=BL}
C {iopin.sym} -1200 80 0 0 {name=p2 lab=BLB}
C {ipin.sym} -1200 120 0 0 {name=p3 lab=PCH_B}
C {iopin.sym} -1200 160 0 0 {name=p4 lab=VVDD}
C {iopin.sym} -1200 200 0 0 {name=p5 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MPL L=1 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 30 0 0 {name=l1 lab=BL}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=PCH_B}
C {lab_pin.sym} 20 -30 0 0 {name=l3 lab=VVDD}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=VDD}
T {MPL: 0.42/1, long L: recharge current about 20 uA spreads a write's 36 fC over 2 ns (DR-13); tau about 0.7 ns on 20 fF} -20 50 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 420 0 0 0 {name=MPR L=1 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 440 30 0 0 {name=l5 lab=BLB}
C {lab_pin.sym} 400 0 0 0 {name=l6 lab=PCH_B}
C {lab_pin.sym} 440 -30 0 0 {name=l7 lab=VVDD}
C {lab_pin.sym} 440 0 0 0 {name=l8 lab=VDD}
T {MPR: 0.42/1, matched to MPL} 400 50 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 840 0 0 0 {name=MEQ L=0.5 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 860 30 0 0 {name=l9 lab=BL}
C {lab_pin.sym} 820 0 0 0 {name=l10 lab=PCH_B}
C {lab_pin.sym} 860 -30 0 0 {name=l11 lab=BLB}
C {lab_pin.sym} 860 0 0 0 {name=l12 lab=VDD}
T {MEQ: 0.42/0.5, equaliser: brings the pair within a few mV of each other} 820 50 0 0 0.15 0.15 {}
