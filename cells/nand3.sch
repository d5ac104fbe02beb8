v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {nand3: static CMOS NAND3 on the gated periphery supply VDDP} -80 -440 0 0 0.25 0.25 {}
T {Y = NOT (A AND B AND C). Sizes are parameters (WN, WP), set on each instance in the parent with the reason;} -80 -400 0 0 0.17 0.17 {}
T {the defaults: three NMOS in series at 1.5 times the NAND2's 0.84 (a compromise between drive and input} -80 -378 0 0 0.17 0.17 {}
T {load), PMOS as the inverter's. A's NMOS is at the output (give A the late input), C's at VSS. n-wells on VDDP (DR-16).} -80 -356 0 0 0.17 0.17 {}
C {ipin.sym} -80 -260 0 0 {name=p1 lab=A}
C {ipin.sym} -80 -230 0 0 {name=p2 lab=B}
C {ipin.sym} -80 -200 0 0 {name=p3 lab=C}
C {iopin.sym} -80 -170 0 0 {name=p4 lab=VDDP}
C {iopin.sym} -80 -140 0 0 {name=p5 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 160 -160 0 0 {name=MPA L=0.15 W=WP nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 140 -160 0 0 {name=l6 lab=A}
C {lab_pin.sym} 180 -160 0 1 {name=l7 lab=VDDP}
N 180 -190 180 -220 {lab=VDDP}
N 180 -130 180 -100 {lab=Y}
C {sky130_fd_pr/pfet_01v8.sym} 320 -160 0 0 {name=MPB L=0.15 W=WP nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 300 -160 0 0 {name=l8 lab=B}
C {lab_pin.sym} 340 -160 0 1 {name=l9 lab=VDDP}
N 340 -190 340 -220 {lab=VDDP}
N 340 -130 340 -100 {lab=Y}
C {sky130_fd_pr/pfet_01v8.sym} 480 -160 0 0 {name=MPC L=0.15 W=WP nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 460 -160 0 0 {name=l10 lab=C}
C {lab_pin.sym} 500 -160 0 1 {name=l11 lab=VDDP}
N 500 -190 500 -220 {lab=VDDP}
N 500 -130 500 -100 {lab=Y}
N 180 -220 500 -220 {lab=VDDP}
C {lab_pin.sym} 180 -220 3 0 {name=l12 lab=VDDP}
N 180 -100 500 -100 {lab=Y}
N 500 -100 620 -100 {lab=Y}
C {opin.sym} 620 -100 0 0 {name=p13 lab=Y}
N 180 -100 180 -10 {lab=Y}
C {sky130_fd_pr/nfet_01v8.sym} 160 20 0 0 {name=MNA L=0.15 W=WN nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 140 20 0 0 {name=l14 lab=A}
C {lab_pin.sym} 180 20 0 1 {name=l15 lab=VSS}
N 180 50 180 90 {lab=n1}
C {lab_pin.sym} 180 70 0 1 {name=l16 lab=n1}
C {sky130_fd_pr/nfet_01v8.sym} 160 120 0 0 {name=MNB L=0.15 W=WN nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 140 120 0 0 {name=l17 lab=B}
C {lab_pin.sym} 180 120 0 1 {name=l18 lab=VSS}
N 180 150 180 190 {lab=n2}
C {lab_pin.sym} 180 170 0 1 {name=l19 lab=n2}
C {sky130_fd_pr/nfet_01v8.sym} 160 220 0 0 {name=MNC L=0.15 W=WN nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 140 220 0 0 {name=l20 lab=C}
C {lab_pin.sym} 180 220 0 1 {name=l21 lab=VSS}
N 180 250 180 280 {lab=VSS}
C {lab_pin.sym} 180 280 1 0 {name=l22 lab=VSS}
T {MPA, MPB, MPC: W = WP, L = 0.15, in parallel. Default 0.84: one alone pulls up as the minimum inverter's PMOS.} 660 -200 0 0 0.15 0.15 {}
T {MNA, MNB, MNC: W = WN, L = 0.15, 3 in series, A at the output, C at VSS. Default 1.26: 1.5 times the NAND2's 0.84 for three in series.} 260 40 0 0 0.15 0.15 {}
