v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {nand2: static CMOS NAND2 on the gated periphery supply VDDP} -80 -440 0 0 0.25 0.25 {}
T {Y = NOT (A AND B). Sizes are parameters (WN, WP), set on each instance in the parent with the reason;} -80 -400 0 0 0.17 0.17 {}
T {the defaults match the minimum inverter's drive. A's NMOS is at the output (give A the late input),} -80 -378 0 0 0.17 0.17 {}
T {B's at VSS. n-wells on VDDP like the PMOS sources (DR-16); NMOS bodies on VSS.} -80 -356 0 0 0.17 0.17 {}
C {ipin.sym} -80 -260 0 0 {name=p1 lab=A}
C {ipin.sym} -80 -230 0 0 {name=p2 lab=B}
C {iopin.sym} -80 -200 0 0 {name=p3 lab=VDDP}
C {iopin.sym} -80 -170 0 0 {name=p4 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 160 -160 0 0 {name=MPA L=0.15 W=WP nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 140 -160 0 0 {name=l5 lab=A}
C {lab_pin.sym} 180 -160 0 1 {name=l6 lab=VDDP}
N 180 -190 180 -220 {lab=VDDP}
N 180 -130 180 -100 {lab=Y}
C {sky130_fd_pr/pfet_01v8.sym} 320 -160 0 0 {name=MPB L=0.15 W=WP nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 300 -160 0 0 {name=l7 lab=B}
C {lab_pin.sym} 340 -160 0 1 {name=l8 lab=VDDP}
N 340 -190 340 -220 {lab=VDDP}
N 340 -130 340 -100 {lab=Y}
N 180 -220 340 -220 {lab=VDDP}
C {lab_pin.sym} 180 -220 3 0 {name=l9 lab=VDDP}
N 180 -100 340 -100 {lab=Y}
N 340 -100 460 -100 {lab=Y}
C {opin.sym} 460 -100 0 0 {name=p10 lab=Y}
N 180 -100 180 -10 {lab=Y}
C {sky130_fd_pr/nfet_01v8.sym} 160 20 0 0 {name=MNA L=0.15 W=WN nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 140 20 0 0 {name=l11 lab=A}
C {lab_pin.sym} 180 20 0 1 {name=l12 lab=VSS}
N 180 50 180 90 {lab=n1}
C {lab_pin.sym} 180 70 0 1 {name=l13 lab=n1}
C {sky130_fd_pr/nfet_01v8.sym} 160 120 0 0 {name=MNB L=0.15 W=WN nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 140 120 0 0 {name=l14 lab=B}
C {lab_pin.sym} 180 120 0 1 {name=l15 lab=VSS}
N 180 150 180 180 {lab=VSS}
C {lab_pin.sym} 180 180 1 0 {name=l16 lab=VSS}
T {MPA, MPB: W = WP, L = 0.15, in parallel. Default 0.84: one alone pulls up as strongly as the minimum inverter's PMOS.} 500 -200 0 0 0.15 0.15 {}
T {MNA, MNB: W = WN, L = 0.15, 2 in series, A at the output, B at VSS. Default 0.84: two in series, each twice the minimum inverter's 0.42.} 260 40 0 0 0.15 0.15 {}
