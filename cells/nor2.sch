v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {nor2: static CMOS NOR2 on the gated periphery supply VDDP} -80 -440 0 0 0.25 0.25 {}
T {Y = NOT (A OR B). Sizes are parameters (WN, WP), set on each instance in the parent with the reason.} -80 -400 0 0 0.17 0.17 {}
T {A's PMOS is at the output (give A the late input), B's at VDDP. n-wells on VDDP like the top} -80 -378 0 0 0.17 0.17 {}
T {PMOS source, the middle node included (DR-16); NMOS bodies on VSS.} -80 -356 0 0 0.17 0.17 {}
C {ipin.sym} -80 -260 0 0 {name=p1 lab=A}
C {ipin.sym} -80 -230 0 0 {name=p2 lab=B}
C {iopin.sym} -80 -200 0 0 {name=p3 lab=VDDP}
C {iopin.sym} -80 -170 0 0 {name=p4 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 160 -200 0 0 {name=MPB L=0.15 W=WP nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 140 -200 0 0 {name=l5 lab=B}
C {lab_pin.sym} 180 -200 0 1 {name=l6 lab=VDDP}
C {sky130_fd_pr/pfet_01v8.sym} 160 -100 0 0 {name=MPA L=0.15 W=WP nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 140 -100 0 0 {name=l7 lab=A}
C {lab_pin.sym} 180 -100 0 1 {name=l8 lab=VDDP}
N 180 -230 180 -260 {lab=VDDP}
C {lab_pin.sym} 180 -260 3 0 {name=l9 lab=VDDP}
N 180 -170 180 -130 {lab=n1}
C {lab_pin.sym} 180 -150 0 1 {name=l10 lab=n1}
N 180 -70 180 -40 {lab=Y}
N 180 -40 340 -40 {lab=Y}
C {sky130_fd_pr/nfet_01v8.sym} 160 40 0 0 {name=MNA L=0.15 W=WN nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 140 40 0 0 {name=l11 lab=A}
C {lab_pin.sym} 180 40 0 1 {name=l12 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 320 40 0 0 {name=MNB L=0.15 W=WN nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 300 40 0 0 {name=l13 lab=B}
C {lab_pin.sym} 340 40 0 1 {name=l14 lab=VSS}
N 180 -40 180 10 {lab=Y}
N 340 -40 340 10 {lab=Y}
N 340 -40 460 -40 {lab=Y}
C {opin.sym} 460 -40 0 0 {name=p15 lab=Y}
N 180 70 180 100 {lab=VSS}
N 340 70 340 100 {lab=VSS}
N 180 100 340 100 {lab=VSS}
C {lab_pin.sym} 180 100 1 0 {name=l16 lab=VSS}
T {MPA, MPB: W = WP, L = 0.15, 2 in series. Default 1.68: twice the minimum inverter's 0.84.} 260 -220 0 0 0.15 0.15 {}
T {MNA, MNB: W = WN, L = 0.15, in parallel. Default 0.42: one alone pulls down as the minimum inverter.} 400 60 0 0 0.15 0.15 {}
