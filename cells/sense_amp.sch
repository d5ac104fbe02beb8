v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -1200 0 0 0 {name=p1 lab=SBL}
C {ipin.sym} -1200 40 0 0 {name=p2 lab=SBLB}
C {ipin.sym} -1200 80 0 0 {name=p3 lab=SAE}
C {ipin.sym} -1200 120 0 0 {name=p4 lab=RST_B}
C {opin.sym} -1200 160 0 0 {name=p5 lab=DO}
C {iopin.sym} -1200 200 0 0 {name=p6 lab=VDDP}
C {iopin.sym} -1200 240 0 0 {name=p7 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MPI1 L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 30 0 0 {name=l1 lab=SA}
C {lab_pin.sym} 20 -30 0 0 {name=l2 lab=SBL}
C {lab_pin.sym} -20 0 0 0 {name=l3 lab=SAE}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=VDDP}
T {MPI1: 1/0.15, isolation: tracks SBL while SAE is low; off when the latch fires (no bit-line load)} -20 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 420 0 0 0 {name=MPI2 L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 440 30 0 0 {name=l5 lab=SAB}
C {lab_pin.sym} 440 -30 0 0 {name=l6 lab=SBLB}
C {lab_pin.sym} 400 0 0 0 {name=l7 lab=SAE}
C {lab_pin.sym} 440 0 0 0 {name=l8 lab=VDDP}
T {MPI2: 1/0.15, isolation, matched to MPI1 (equal kickback both sides)} 400 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 840 0 0 0 {name=MN1 L=0.3 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 860 -30 0 0 {name=l9 lab=SA}
C {lab_pin.sym} 860 30 0 0 {name=l10 lab=T}
C {lab_pin.sym} 820 0 0 0 {name=l11 lab=SAB}
C {lab_pin.sym} 860 0 0 0 {name=l12 lab=VSS}
T {MN1: 2/0.3, latch pair: 2 x 0.3 um, sigma(Vt) about 6 mV, pair offset about 9 mV} 820 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1260 0 0 0 {name=MN2 L=0.3 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1280 -30 0 0 {name=l13 lab=SAB}
C {lab_pin.sym} 1280 30 0 0 {name=l14 lab=T}
C {lab_pin.sym} 1240 0 0 0 {name=l15 lab=SA}
C {lab_pin.sym} 1280 0 0 0 {name=l16 lab=VSS}
T {MN2: 2/0.3, latch pair, matched to MN1} 1240 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1680 0 0 0 {name=MP1 L=0.3 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1700 30 0 0 {name=l17 lab=SA}
C {lab_pin.sym} 1700 -30 0 0 {name=l18 lab=VDDP}
C {lab_pin.sym} 1660 0 0 0 {name=l19 lab=SAB}
C {lab_pin.sym} 1700 0 0 0 {name=l20 lab=VDDP}
T {MP1: 1/0.3, latch pull-up: restores the high side; long L for matching} 1660 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 260 0 0 {name=MP2 L=0.3 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 290 0 0 {name=l21 lab=SAB}
C {lab_pin.sym} 20 230 0 0 {name=l22 lab=VDDP}
C {lab_pin.sym} -20 260 0 0 {name=l23 lab=SA}
C {lab_pin.sym} 20 260 0 0 {name=l24 lab=VDDP}
T {MP2: 1/0.3, latch pull-up, matched to MP1} -20 310 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 420 260 0 0 {name=MNF L=0.15 W=3 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 440 230 0 0 {name=l25 lab=T}
C {lab_pin.sym} 440 290 0 0 {name=l26 lab=VSS}
C {lab_pin.sym} 400 260 0 0 {name=l27 lab=SAE}
C {lab_pin.sym} 440 260 0 0 {name=l28 lab=VSS}
T {MNF: 3/0.15, footer: discharges the tail fast; the pair, not the footer, sets the gain} 400 310 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 520 0 0 {name=MPA1 L=0.15 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 550 0 0 {name=l29 lab=P}
C {lab_pin.sym} 20 490 0 0 {name=l30 lab=VDDP}
C {lab_pin.sym} -20 520 0 0 {name=l31 lab=SAB}
C {lab_pin.sym} 20 520 0 0 {name=l32 lab=VDDP}
T {MPA1: 0.84/0.15, set NAND: SAB low sets P} -20 570 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 420 520 0 0 {name=MPA2 L=0.15 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 440 550 0 0 {name=l33 lab=P}
C {lab_pin.sym} 440 490 0 0 {name=l34 lab=VDDP}
C {lab_pin.sym} 400 520 0 0 {name=l35 lab=PB}
C {lab_pin.sym} 440 520 0 0 {name=l36 lab=VDDP}
T {MPA2: 0.84/0.15, set NAND, feedback input} 400 570 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 840 520 0 0 {name=MNA1 L=0.15 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 860 490 0 0 {name=l37 lab=P}
C {lab_pin.sym} 860 550 0 0 {name=l38 lab=XA}
C {lab_pin.sym} 820 520 0 0 {name=l39 lab=SAB}
C {lab_pin.sym} 860 520 0 0 {name=l40 lab=VSS}
T {MNA1: 0.84/0.15, set NAND stack} 820 570 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1260 520 0 0 {name=MNA2 L=0.15 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1280 490 0 0 {name=l41 lab=XA}
C {lab_pin.sym} 1280 550 0 0 {name=l42 lab=VSS}
C {lab_pin.sym} 1240 520 0 0 {name=l43 lab=PB}
C {lab_pin.sym} 1280 520 0 0 {name=l44 lab=VSS}
T {MNA2: 0.84/0.15, set NAND stack} 1240 570 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 780 0 0 {name=MPB1 L=0.15 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 810 0 0 {name=l45 lab=PB}
C {lab_pin.sym} 20 750 0 0 {name=l46 lab=VDDP}
C {lab_pin.sym} -20 780 0 0 {name=l47 lab=SA}
C {lab_pin.sym} 20 780 0 0 {name=l48 lab=VDDP}
T {MPB1: 0.84/0.15, reset NAND3: SA low clears P} -20 830 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 420 780 0 0 {name=MPB2 L=0.15 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 440 810 0 0 {name=l49 lab=PB}
C {lab_pin.sym} 440 750 0 0 {name=l50 lab=VDDP}
C {lab_pin.sym} 400 780 0 0 {name=l51 lab=P}
C {lab_pin.sym} 440 780 0 0 {name=l52 lab=VDDP}
T {MPB2: 0.84/0.15, reset NAND3, feedback input} 400 830 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 840 780 0 0 {name=MPB3 L=0.15 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 860 810 0 0 {name=l53 lab=PB}
C {lab_pin.sym} 860 750 0 0 {name=l54 lab=VDDP}
C {lab_pin.sym} 820 780 0 0 {name=l55 lab=RST_B}
C {lab_pin.sym} 860 780 0 0 {name=l56 lab=VDDP}
T {MPB3: 0.84/0.15, reset NAND3: RST_B low forces PB high, DO = 0} 820 830 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1260 780 0 0 {name=MNB1 L=0.15 W=1.26 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1280 750 0 0 {name=l57 lab=PB}
C {lab_pin.sym} 1280 810 0 0 {name=l58 lab=XB1}
C {lab_pin.sym} 1240 780 0 0 {name=l59 lab=SA}
C {lab_pin.sym} 1280 780 0 0 {name=l60 lab=VSS}
T {MNB1: 1.26/0.15, NAND3 stack, 1.5x for three in series} 1240 830 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1680 780 0 0 {name=MNB2 L=0.15 W=1.26 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1700 750 0 0 {name=l61 lab=XB1}
C {lab_pin.sym} 1700 810 0 0 {name=l62 lab=XB2}
C {lab_pin.sym} 1660 780 0 0 {name=l63 lab=P}
C {lab_pin.sym} 1700 780 0 0 {name=l64 lab=VSS}
T {MNB2: 1.26/0.15, NAND3 stack} 1660 830 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1040 0 0 {name=MNB3 L=0.15 W=1.26 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1010 0 0 {name=l65 lab=XB2}
C {lab_pin.sym} 20 1070 0 0 {name=l66 lab=VSS}
C {lab_pin.sym} -20 1040 0 0 {name=l67 lab=RST_B}
C {lab_pin.sym} 20 1040 0 0 {name=l68 lab=VSS}
T {MNB3: 1.26/0.15, NAND3 stack} -20 1090 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1300 0 0 {name=MPO L=0.15 W=1.68 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1330 0 0 {name=l69 lab=DO}
C {lab_pin.sym} 20 1270 0 0 {name=l70 lab=VDDP}
C {lab_pin.sym} -20 1300 0 0 {name=l71 lab=PB}
C {lab_pin.sym} 20 1300 0 0 {name=l72 lab=VDDP}
T {MPO: 1.68/0.15, DO driver: iso's NAND input plus 5 fF of wire} -20 1350 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 420 1300 0 0 {name=MNO L=0.15 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 440 1270 0 0 {name=l73 lab=DO}
C {lab_pin.sym} 440 1330 0 0 {name=l74 lab=VSS}
C {lab_pin.sym} 400 1300 0 0 {name=l75 lab=PB}
C {lab_pin.sym} 440 1300 0 0 {name=l76 lab=VSS}
T {MNO: 0.84/0.15, DO driver pull-down} 400 1350 0 0 0.2 0.2 {}
T {sense_amp: latch-type sense amplifier on VDDP (the port list has no VDD: n-wells on VDDP).} -900 -400 0 0 0.2 0.2 {}
T {SAE low: PMOS isolation on, SA/SAB follow SBL/SBLB, footer off. SAE high: isolation off, footer on, the latch resolves.} -900 -375 0 0 0.2 0.2 {}
T {Output SR latch of NAND gates holds DO until the next SAE; RST_B low forces DO = 0. DO = 1 when SBL > SBLB.} -900 -350 0 0 0.2 0.2 {}
