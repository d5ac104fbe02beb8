v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {header: hand-kept schematic; LVS compares layout/header.tcl's drawing with it. Column header: finger 0 a long-L trickle finger (DR-11), fingers 1-3 the rest.} -1200 -500 0 0 0.25 0.25 {}
C {iopin.sym} -1200 40 0 0 {name=p1 lab=VDD}
C {iopin.sym} -1200 80 0 0 {name=p2 lab=VVDD}
C {ipin.sym} -1200 120 0 0 {name=p3 lab=EN_B[3:0]}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MH0 L=2 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 30 0 0 {name=l1 lab=VVDD}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=EN_B[0]}
C {lab_pin.sym} 20 -30 0 0 {name=l3 lab=VDD}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=VDD}
T {MH0: 0.42/2, trickle finger: W/L 0.21, 1/48 of fingers 1-3; about 5 uA at tt, charging the column over several ns (soft-wake peak)} -20 50 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 420 0 0 0 {name=MH1 L=0.18 W=0.6 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 440 30 0 0 {name=l5 lab=VVDD}
C {lab_pin.sym} 400 0 0 0 {name=l6 lab=EN_B[1]}
C {lab_pin.sym} 440 -30 0 0 {name=l7 lab=VDD}
C {lab_pin.sym} 440 0 0 0 {name=l8 lab=VDD}
T {MH1: 0.6/0.18, one of three equal fingers, 1.8 um in all: VVDD within 20 mV at a WL's rise (DR-13); L 0.18 cuts off-leakage} 400 50 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 840 0 0 0 {name=MH2 L=0.18 W=0.6 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 860 30 0 0 {name=l9 lab=VVDD}
C {lab_pin.sym} 820 0 0 0 {name=l10 lab=EN_B[2]}
C {lab_pin.sym} 860 -30 0 0 {name=l11 lab=VDD}
C {lab_pin.sym} 860 0 0 0 {name=l12 lab=VDD}
T {MH2: 0.6/0.18, one of three equal fingers, 1.8 um in all: VVDD within 20 mV at a WL's rise (DR-13); L 0.18 cuts off-leakage} 820 50 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1260 0 0 0 {name=MH3 L=0.18 W=0.6 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1280 30 0 0 {name=l13 lab=VVDD}
C {lab_pin.sym} 1240 0 0 0 {name=l14 lab=EN_B[3]}
C {lab_pin.sym} 1280 -30 0 0 {name=l15 lab=VDD}
C {lab_pin.sym} 1280 0 0 0 {name=l16 lab=VDD}
T {MH3: 0.6/0.18, one of three equal fingers, 1.8 um in all: VVDD within 20 mV at a WL's rise (DR-13); L 0.18 cuts off-leakage} 1240 50 0 0 0.15 0.15 {}
