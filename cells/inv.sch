v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {inv: static CMOS inverter on the gated periphery supply VDDP} -80 -420 0 0 0.25 0.25 {}
T {Sizes are parameters (WN, WP, LG), set on each instance with its reason beside it in the parent;} -80 -380 0 0 0.17 0.17 {}
T {the defaults are the minimum inverter. The n-well (MP's body) is on VDDP like its source, so every} -80 -358 0 0 0.17 0.17 {}
T {node sits at 0 V while VDDP is off in sleep (DR-16); MN's body on VSS.} -80 -336 0 0 0.17 0.17 {}
C {ipin.sym} -80 -260 0 0 {name=p1 lab=A}
C {iopin.sym} -80 -230 0 0 {name=p2 lab=VDDP}
C {iopin.sym} -80 -200 0 0 {name=p3 lab=VSS}
C {opin.sym} 360 0 0 0 {name=p4 lab=Y}
C {sky130_fd_pr/pfet_01v8.sym} 200 -100 0 0 {name=MP L=LG W=WP nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 180 -100 0 0 {name=l5 lab=A}
C {lab_pin.sym} 220 -100 0 1 {name=l6 lab=VDDP}
C {sky130_fd_pr/nfet_01v8.sym} 200 100 0 0 {name=MN L=LG W=WN nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 180 100 0 0 {name=l7 lab=A}
C {lab_pin.sym} 220 100 0 1 {name=l8 lab=VSS}
N 220 -130 220 -160 {lab=}
C {lab_pin.sym} 220 -160 3 0 {name=l9 lab=VDDP}
N 220 130 220 160 {lab=}
C {lab_pin.sym} 220 160 1 0 {name=l10 lab=VSS}
N 220 -70 220 0 {lab=Y}
N 220 0 220 70 {lab=Y}
N 220 0 360 0 {lab=Y}
T {MP: W = WP, L = LG. Default 0.84/0.15: twice the NMOS, for about equal rise and fall (hole mobility about half).} 280 -120 0 0 0.15 0.15 {}
T {MN: W = WN, L = LG. Default 0.42/0.15: the kit's minimum width, one load on the stage before.} 280 80 0 0 0.15 0.15 {}
