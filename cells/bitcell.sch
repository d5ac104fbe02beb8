v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -1200 0 0 0 {name=p1 lab=BL}
C {iopin.sym} -1200 40 0 0 {name=p2 lab=BLB}
C {ipin.sym} -1200 80 0 0 {name=p3 lab=WL}
C {iopin.sym} -1200 120 0 0 {name=p4 lab=VVDD}
C {iopin.sym} -1200 160 0 0 {name=p5 lab=VDD}
C {iopin.sym} -1200 200 0 0 {name=p6 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=MPG1 L=0.3 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=BL}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=WL}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=Q}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=VSS}
T {MPG1: 0.42/0.3, pass gate: least width; L 0.3 for matching (sigma Vt about 26 mV, not 56 at L 0.15); at least 54 uA of read current, 20 fF loses 120 mV in under 50 ps} -20 50 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 420 0 0 0 {name=MPD1 L=0.3 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 440 -30 0 0 {name=l5 lab=Q}
C {lab_pin.sym} 400 0 0 0 {name=l6 lab=QB}
C {lab_pin.sym} 440 30 0 0 {name=l7 lab=VSS}
C {lab_pin.sym} 440 0 0 0 {name=l8 lab=VSS}
T {MPD1: 0.84/0.3, pull-down: twice the pass gate (cell ratio 2), read SNM at least 298 mV at every corner without mismatch (least at sf); L 0.3 for matching} 400 50 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 840 0 0 0 {name=MPU1 L=0.3 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 860 30 0 0 {name=l9 lab=Q}
C {lab_pin.sym} 820 0 0 0 {name=l10 lab=QB}
C {lab_pin.sym} 860 -30 0 0 {name=l11 lab=VVDD}
C {lab_pin.sym} 860 0 0 0 {name=l12 lab=VDD}
T {MPU1: 0.42/0.3, pull-up: least width, weak against the pass gate, so BL below about 0.54 V writes (least at fs); L 0.3 for matching and sub-nA leakage} 820 50 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 300 0 0 {name=MPG2 L=0.3 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 270 0 0 {name=l13 lab=BLB}
C {lab_pin.sym} -20 300 0 0 {name=l14 lab=WL}
C {lab_pin.sym} 20 330 0 0 {name=l15 lab=QB}
C {lab_pin.sym} 20 300 0 0 {name=l16 lab=VSS}
T {MPG2: matched to MPG1} -20 350 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 420 300 0 0 {name=MPD2 L=0.3 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 440 270 0 0 {name=l17 lab=QB}
C {lab_pin.sym} 400 300 0 0 {name=l18 lab=Q}
C {lab_pin.sym} 440 330 0 0 {name=l19 lab=VSS}
C {lab_pin.sym} 440 300 0 0 {name=l20 lab=VSS}
T {MPD2: matched to MPD1} 400 350 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 840 300 0 0 {name=MPU2 L=0.3 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 860 330 0 0 {name=l21 lab=QB}
C {lab_pin.sym} 820 300 0 0 {name=l22 lab=Q}
C {lab_pin.sym} 860 270 0 0 {name=l23 lab=VVDD}
C {lab_pin.sym} 860 300 0 0 {name=l24 lab=VDD}
T {MPU2: matched to MPU1} 820 350 0 0 0.15 0.15 {}
T {bitcell: 6T, logic rules. Q on the BL side (stored 1 = Q high). Pull-ups from VVDD with their n-well on VDD:} -900 -400 0 0 0.2 0.2 {}
T {in sleep VVDD sits at the clamp level below VDD, so the well reverse-biases them. NMOS bodies on VSS.} -900 -375 0 0 0.2 0.2 {}
T {Every L is 0.3 um (DR-9). Cell leakage at VVDD_clamp, ff 125 C: about 0.11 nA (hold bench). Sizes match replica_cell.} -900 -350 0 0 0.2 0.2 {}
