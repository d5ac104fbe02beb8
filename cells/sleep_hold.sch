v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {sleep_hold: always-on pull-downs that give the gated periphery a DC level in sleep (DR-16). SLP is ENP_B: at VDD while} -900 -450 0 0 0.2 0.2 {}
T {the periphery header is open, at 0 from the first wake stage on. Without them VDDP and the sense lines sit where the leakages} -900 -425 0 0 0.2 0.2 {}
T {into them balance: VDDP fed by the 240 um header's leakage, SBL/SBLB by the bit lines (at VVDD) through the off read mux.} -900 -400 0 0 0.2 0.2 {}
T {At -40 C those are femtoamperes, below the simulator's gmin, and no sleep operating point was found (docs/design-notes.md).} -900 -375 0 0 0.2 0.2 {}
T {Gates on ENP_B add about 18 fF to its 75 fF (trickle device and wire).} -900 -350 0 0 0.2 0.2 {}
C {ipin.sym} -1200 0 0 0 {name=p1 lab=SLP}
C {iopin.sym} -1200 40 0 0 {name=p2 lab=VDDP}
C {iopin.sym} -1200 80 0 0 {name=p3 lab=SBL[3:0]}
C {iopin.sym} -1200 120 0 0 {name=p4 lab=SBLB[3:0]}
C {iopin.sym} -1200 160 0 0 {name=p5 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=MPDP L=1 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=VDDP}
C {lab_pin.sym} 20 30 0 0 {name=l2 lab=VSS}
C {lab_pin.sym} -20 0 0 0 {name=l3 lab=SLP}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=VSS}
T {MPDP: 0.42/1, holds VDDP at 0 V in sleep against the open header's leakage (nA at ff, 125 C: microvolts here); off from the first wake stage, when the trickle device on the same line closes; at most about 20 uA of overlap on the edge} -20 50 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 0 0 0 {name=MSL0 L=0.5 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 -30 0 0 {name=l5 lab=SBL[0]}
C {lab_pin.sym} 720 30 0 0 {name=l6 lab=VSS}
C {lab_pin.sym} 680 0 0 0 {name=l7 lab=SLP}
C {lab_pin.sym} 720 0 0 0 {name=l8 lab=VSS}
T {MSL0: 0.42/0.5, holds sense line SBL[0] at 0 V in sleep against the bit line's leakage through the off read mux; off and about 0.2 fF of drain awake} 680 50 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 0 0 0 {name=MSLB0 L=0.5 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 -30 0 0 {name=l9 lab=SBLB[0]}
C {lab_pin.sym} 1420 30 0 0 {name=l10 lab=VSS}
C {lab_pin.sym} 1380 0 0 0 {name=l11 lab=SLP}
C {lab_pin.sym} 1420 0 0 0 {name=l12 lab=VSS}
T {MSLB0: 0.42/0.5, as MSL0 for SBLB[0]} 1380 50 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 260 0 0 {name=MSL1 L=0.5 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 230 0 0 {name=l13 lab=SBL[1]}
C {lab_pin.sym} 20 290 0 0 {name=l14 lab=VSS}
C {lab_pin.sym} -20 260 0 0 {name=l15 lab=SLP}
C {lab_pin.sym} 20 260 0 0 {name=l16 lab=VSS}
T {MSL1: 0.42/0.5, holds sense line SBL[1] at 0 V in sleep against the bit line's leakage through the off read mux; off and about 0.2 fF of drain awake} -20 310 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 260 0 0 {name=MSLB1 L=0.5 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 230 0 0 {name=l17 lab=SBLB[1]}
C {lab_pin.sym} 720 290 0 0 {name=l18 lab=VSS}
C {lab_pin.sym} 680 260 0 0 {name=l19 lab=SLP}
C {lab_pin.sym} 720 260 0 0 {name=l20 lab=VSS}
T {MSLB1: 0.42/0.5, as MSL1 for SBLB[1]} 680 310 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 260 0 0 {name=MSL2 L=0.5 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 230 0 0 {name=l21 lab=SBL[2]}
C {lab_pin.sym} 1420 290 0 0 {name=l22 lab=VSS}
C {lab_pin.sym} 1380 260 0 0 {name=l23 lab=SLP}
C {lab_pin.sym} 1420 260 0 0 {name=l24 lab=VSS}
T {MSL2: 0.42/0.5, holds sense line SBL[2] at 0 V in sleep against the bit line's leakage through the off read mux; off and about 0.2 fF of drain awake} 1380 310 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 520 0 0 {name=MSLB2 L=0.5 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 490 0 0 {name=l25 lab=SBLB[2]}
C {lab_pin.sym} 20 550 0 0 {name=l26 lab=VSS}
C {lab_pin.sym} -20 520 0 0 {name=l27 lab=SLP}
C {lab_pin.sym} 20 520 0 0 {name=l28 lab=VSS}
T {MSLB2: 0.42/0.5, as MSL2 for SBLB[2]} -20 570 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 520 0 0 {name=MSL3 L=0.5 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 490 0 0 {name=l29 lab=SBL[3]}
C {lab_pin.sym} 720 550 0 0 {name=l30 lab=VSS}
C {lab_pin.sym} 680 520 0 0 {name=l31 lab=SLP}
C {lab_pin.sym} 720 520 0 0 {name=l32 lab=VSS}
T {MSL3: 0.42/0.5, holds sense line SBL[3] at 0 V in sleep against the bit line's leakage through the off read mux; off and about 0.2 fF of drain awake} 680 570 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 520 0 0 {name=MSLB3 L=0.5 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 490 0 0 {name=l33 lab=SBLB[3]}
C {lab_pin.sym} 1420 550 0 0 {name=l34 lab=VSS}
C {lab_pin.sym} 1380 520 0 0 {name=l35 lab=SLP}
C {lab_pin.sym} 1420 520 0 0 {name=l36 lab=VSS}
T {MSLB3: 0.42/0.5, as MSL3 for SBLB[3]} 1380 570 0 0 0.15 0.15 {}
