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
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=MN1 L=0.3 W=3 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=X1}
C {lab_pin.sym} 20 30 0 0 {name=l2 lab=T}
C {lab_pin.sym} -20 0 0 0 {name=l3 lab=SBL}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=VSS}
T {MN1: 3/0.3, input pair: gate-only input, so nothing conducts between the sense lines and the latch, and the pair cannot regenerate before the tail fires; 3 x 0.3 um, the amp's longest devices, since their mismatch reaches the input whole (sigma(Vt) 4.7 mV); their gate charge dips both sense lines alike (about 130 mV common-mode, tt) as the tail falls} -20 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 420 0 0 0 {name=MN2 L=0.3 W=3 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 440 -30 0 0 {name=l5 lab=X2}
C {lab_pin.sym} 440 30 0 0 {name=l6 lab=T}
C {lab_pin.sym} 400 0 0 0 {name=l7 lab=SBLB}
C {lab_pin.sym} 440 0 0 0 {name=l8 lab=VSS}
T {MN2: 3/0.3, input pair, matched to MN1} 400 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 840 0 0 0 {name=MN3 L=0.15 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 860 -30 0 0 {name=l9 lab=SAB}
C {lab_pin.sym} 860 30 0 0 {name=l10 lab=X1}
C {lab_pin.sym} 820 0 0 0 {name=l11 lab=SA}
C {lab_pin.sym} 860 0 0 0 {name=l12 lab=VSS}
T {MN3: 4/0.15, latch NMOS over MN1: SBL above SBLB pulls SAB down first; short L: at 1/0.3 a 2 mV input took 0.7 ns to regenerate (tau about 90 ps), at 1/0.15 0.25 ns; wide, because its Vt offset reaches the input almost whole (1.0 to 1.3 mV a mV): at 1 um the offset's sigma was 35 mV, at 4 um 12.6 mV (sa_offset bench, tt)} 820 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1260 0 0 0 {name=MN4 L=0.15 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1280 -30 0 0 {name=l13 lab=SA}
C {lab_pin.sym} 1280 30 0 0 {name=l14 lab=X2}
C {lab_pin.sym} 1240 0 0 0 {name=l15 lab=SAB}
C {lab_pin.sym} 1280 0 0 0 {name=l16 lab=VSS}
T {MN4: 4/0.15, latch NMOS over MN2, matched to MN3} 1240 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1680 0 0 0 {name=MP1 L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1700 30 0 0 {name=l17 lab=SAB}
C {lab_pin.sym} 1700 -30 0 0 {name=l18 lab=VDDP}
C {lab_pin.sym} 1660 0 0 0 {name=l19 lab=SA}
C {lab_pin.sym} 1700 0 0 0 {name=l20 lab=VDDP}
T {MP1: 1/0.15, latch PMOS: restores the high side; short L for the regeneration speed, as MN3} 1660 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 260 0 0 {name=MP2 L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 290 0 0 {name=l21 lab=SA}
C {lab_pin.sym} 20 230 0 0 {name=l22 lab=VDDP}
C {lab_pin.sym} -20 260 0 0 {name=l23 lab=SAB}
C {lab_pin.sym} 20 260 0 0 {name=l24 lab=VDDP}
T {MP2: 1/0.15, latch PMOS, matched to MP1} -20 310 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 420 260 0 0 {name=MR1 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 440 290 0 0 {name=l25 lab=SA}
C {lab_pin.sym} 440 230 0 0 {name=l26 lab=VDDP}
C {lab_pin.sym} 400 260 0 0 {name=l27 lab=SAE}
C {lab_pin.sym} 440 260 0 0 {name=l28 lab=VDDP}
T {MR1: 0.42/0.15, reset: SA to VDDP while SAE is low; least width: SAE is low for most of the cycle, and every reset gate loads ctrl's SAE driver} 400 310 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 840 260 0 0 {name=MR2 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 860 290 0 0 {name=l29 lab=SAB}
C {lab_pin.sym} 860 230 0 0 {name=l30 lab=VDDP}
C {lab_pin.sym} 820 260 0 0 {name=l31 lab=SAE}
C {lab_pin.sym} 860 260 0 0 {name=l32 lab=VDDP}
T {MR2: 0.42/0.15, reset: SAB to VDDP, matched to MR1} 820 310 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1260 260 0 0 {name=MR3 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1280 290 0 0 {name=l33 lab=X1}
C {lab_pin.sym} 1280 230 0 0 {name=l34 lab=VDDP}
C {lab_pin.sym} 1240 260 0 0 {name=l35 lab=SAE}
C {lab_pin.sym} 1280 260 0 0 {name=l36 lab=VDDP}
T {MR3: 0.42/0.15, reset: X1 to VDDP (no charge left from the last read)} 1240 310 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1680 260 0 0 {name=MR4 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1700 290 0 0 {name=l37 lab=X2}
C {lab_pin.sym} 1700 230 0 0 {name=l38 lab=VDDP}
C {lab_pin.sym} 1660 260 0 0 {name=l39 lab=SAE}
C {lab_pin.sym} 1700 260 0 0 {name=l40 lab=VDDP}
T {MR4: 0.42/0.15, reset: X2 to VDDP, matched to MR3} 1660 310 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 520 0 0 {name=MR5 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 550 0 0 {name=l41 lab=T}
C {lab_pin.sym} 20 490 0 0 {name=l42 lab=VDDP}
C {lab_pin.sym} -20 520 0 0 {name=l43 lab=SAE}
C {lab_pin.sym} 20 520 0 0 {name=l44 lab=VDDP}
T {MR5: 0.42/0.15, reset: tail T to VDDP, so the pair has no source below its drains before the tail fires} -20 570 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 420 520 0 0 {name=MD1P L=0.15 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 440 550 0 0 {name=l45 lab=SAEB}
C {lab_pin.sym} 440 490 0 0 {name=l46 lab=VDDP}
C {lab_pin.sym} 400 520 0 0 {name=l47 lab=SAE}
C {lab_pin.sym} 440 520 0 0 {name=l48 lab=VDDP}
T {MD1P: 0.84/0.15, phase delay 1: the tail fires after the resets have let go (SAED 50% about 80 ps after SAE 50%, tt); minimum-size load on SAE} 400 570 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 840 520 0 0 {name=MD1N L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 860 490 0 0 {name=l49 lab=SAEB}
C {lab_pin.sym} 860 550 0 0 {name=l50 lab=VSS}
C {lab_pin.sym} 820 520 0 0 {name=l51 lab=SAE}
C {lab_pin.sym} 860 520 0 0 {name=l52 lab=VSS}
T {MD1N: 0.42/0.15, phase delay 1, pull-down} 820 570 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1260 520 0 0 {name=MD2P L=0.15 W=1.68 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1280 550 0 0 {name=l53 lab=SAED}
C {lab_pin.sym} 1280 490 0 0 {name=l54 lab=VDDP}
C {lab_pin.sym} 1240 520 0 0 {name=l55 lab=SAEB}
C {lab_pin.sym} 1280 520 0 0 {name=l56 lab=VDDP}
T {MD2P: 1.68/0.15, phase delay 2: drives the 2 um footer} 1240 570 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1680 520 0 0 {name=MD2N L=0.15 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1700 490 0 0 {name=l57 lab=SAED}
C {lab_pin.sym} 1700 550 0 0 {name=l58 lab=VSS}
C {lab_pin.sym} 1660 520 0 0 {name=l59 lab=SAEB}
C {lab_pin.sym} 1700 520 0 0 {name=l60 lab=VSS}
T {MD2N: 0.84/0.15, phase delay 2, pull-down: turns the footer off and the resets on at SAE's fall} 1660 570 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 780 0 0 {name=MNF L=0.15 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 750 0 0 {name=l61 lab=T}
C {lab_pin.sym} 20 810 0 0 {name=l62 lab=VSS}
C {lab_pin.sym} -20 780 0 0 {name=l63 lab=SAED}
C {lab_pin.sym} 20 780 0 0 {name=l64 lab=VSS}
T {MNF: 2/0.15, footer: the tail, on only after the delayed SAE; pulls T from VDDP to 0.2 V in about 60 ps (tt); the pair, not the footer, sets the gain} -20 830 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 420 780 0 0 {name=MPZA L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 440 810 0 0 {name=l65 lab=ZA}
C {lab_pin.sym} 440 750 0 0 {name=l66 lab=VDDP}
C {lab_pin.sym} 400 780 0 0 {name=l67 lab=SAB}
C {lab_pin.sym} 440 780 0 0 {name=l68 lab=VDDP}
T {MPZA: 0.42/0.15, output buffer of SAB, half the pull-down: trips low, so the common-mode fall before regeneration does not move it (SA and SAB dip to 0.71 V at sf, 1.03 V at ff, with 0.5 mV in; ZA and ZB stay below 0.08 V)} 400 830 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 840 780 0 0 {name=MNZA L=0.15 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 860 750 0 0 {name=l69 lab=ZA}
C {lab_pin.sym} 860 810 0 0 {name=l70 lab=VSS}
C {lab_pin.sym} 820 780 0 0 {name=l71 lab=SAB}
C {lab_pin.sym} 860 780 0 0 {name=l72 lab=VSS}
T {MNZA: 0.84/0.15, output buffer of SAB, pull-down} 820 830 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1260 780 0 0 {name=MPZB L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1280 810 0 0 {name=l73 lab=ZB}
C {lab_pin.sym} 1280 750 0 0 {name=l74 lab=VDDP}
C {lab_pin.sym} 1240 780 0 0 {name=l75 lab=SA}
C {lab_pin.sym} 1280 780 0 0 {name=l76 lab=VDDP}
T {MPZB: 0.42/0.15, output buffer of SA, matched to MPZA: SA and SAB carry the same load} 1240 830 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1680 780 0 0 {name=MNZB L=0.15 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1700 750 0 0 {name=l77 lab=ZB}
C {lab_pin.sym} 1700 810 0 0 {name=l78 lab=VSS}
C {lab_pin.sym} 1660 780 0 0 {name=l79 lab=SA}
C {lab_pin.sym} 1700 780 0 0 {name=l80 lab=VSS}
T {MNZB: 0.84/0.15, output buffer of SA, matched to MNZA} 1660 830 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1040 0 0 {name=MPRI L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1070 0 0 {name=l81 lab=RST}
C {lab_pin.sym} 20 1010 0 0 {name=l82 lab=VDDP}
C {lab_pin.sym} -20 1040 0 0 {name=l83 lab=RST_B}
C {lab_pin.sym} 20 1040 0 0 {name=l84 lab=VDDP}
T {MPRI: 0.42/0.15, reset inverter: RST high while RST_B is low} -20 1090 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 420 1040 0 0 {name=MNRI L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 440 1010 0 0 {name=l85 lab=RST}
C {lab_pin.sym} 440 1070 0 0 {name=l86 lab=VSS}
C {lab_pin.sym} 400 1040 0 0 {name=l87 lab=RST_B}
C {lab_pin.sym} 440 1040 0 0 {name=l88 lab=VSS}
T {MNRI: 0.42/0.15, reset inverter, pull-down} 400 1090 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 840 1040 0 0 {name=MPL1 L=0.15 W=1.26 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 860 1070 0 0 {name=l89 lab=LP1}
C {lab_pin.sym} 860 1010 0 0 {name=l90 lab=VDDP}
C {lab_pin.sym} 820 1040 0 0 {name=l91 lab=RST}
C {lab_pin.sym} 860 1040 0 0 {name=l92 lab=VDDP}
T {MPL1: 1.26/0.15, output latch L = NOR(ZB, LB, RST): 3 in series, 3x wide; RST on top (static)} 820 1090 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1260 1040 0 0 {name=MPL2 L=0.15 W=1.26 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1280 1070 0 0 {name=l93 lab=LP2}
C {lab_pin.sym} 1280 1010 0 0 {name=l94 lab=LP1}
C {lab_pin.sym} 1240 1040 0 0 {name=l95 lab=LB}
C {lab_pin.sym} 1280 1040 0 0 {name=l96 lab=VDDP}
T {MPL2: 1.26/0.15, output latch NOR3: feedback input} 1240 1090 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1680 1040 0 0 {name=MPL3 L=0.15 W=1.26 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1700 1070 0 0 {name=l97 lab=L}
C {lab_pin.sym} 1700 1010 0 0 {name=l98 lab=LP2}
C {lab_pin.sym} 1660 1040 0 0 {name=l99 lab=ZB}
C {lab_pin.sym} 1700 1040 0 0 {name=l100 lab=VDDP}
T {MPL3: 1.26/0.15, output latch NOR3: ZB next to the output} 1660 1090 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1300 0 0 {name=MNL1 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1270 0 0 {name=l101 lab=L}
C {lab_pin.sym} 20 1330 0 0 {name=l102 lab=VSS}
C {lab_pin.sym} -20 1300 0 0 {name=l103 lab=ZB}
C {lab_pin.sym} 20 1300 0 0 {name=l104 lab=VSS}
T {MNL1: 0.42/0.15, output latch NOR3: ZB high (SA low, a 0) clears L} -20 1350 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 420 1300 0 0 {name=MNL2 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 440 1270 0 0 {name=l105 lab=L}
C {lab_pin.sym} 440 1330 0 0 {name=l106 lab=VSS}
C {lab_pin.sym} 400 1300 0 0 {name=l107 lab=LB}
C {lab_pin.sym} 440 1300 0 0 {name=l108 lab=VSS}
T {MNL2: 0.42/0.15, output latch NOR3: feedback pull-down} 400 1350 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 840 1300 0 0 {name=MNL3 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 860 1270 0 0 {name=l109 lab=L}
C {lab_pin.sym} 860 1330 0 0 {name=l110 lab=VSS}
C {lab_pin.sym} 820 1300 0 0 {name=l111 lab=RST}
C {lab_pin.sym} 860 1300 0 0 {name=l112 lab=VSS}
T {MNL3: 0.42/0.15, output latch NOR3: RST clears L, DO = 0} 820 1350 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1260 1300 0 0 {name=MPM1 L=0.15 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1280 1330 0 0 {name=l113 lab=MP}
C {lab_pin.sym} 1280 1270 0 0 {name=l114 lab=VDDP}
C {lab_pin.sym} 1240 1300 0 0 {name=l115 lab=L}
C {lab_pin.sym} 1280 1300 0 0 {name=l116 lab=VDDP}
T {MPM1: 0.84/0.15, output latch LB = NOR(ZA, L): 2 in series, 2x wide} 1240 1350 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1680 1300 0 0 {name=MPM2 L=0.15 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1700 1330 0 0 {name=l117 lab=LB}
C {lab_pin.sym} 1700 1270 0 0 {name=l118 lab=MP}
C {lab_pin.sym} 1660 1300 0 0 {name=l119 lab=ZA}
C {lab_pin.sym} 1700 1300 0 0 {name=l120 lab=VDDP}
T {MPM2: 0.84/0.15, output latch NOR2: ZA next to the output} 1660 1350 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1560 0 0 {name=MNM1 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1530 0 0 {name=l121 lab=LB}
C {lab_pin.sym} 20 1590 0 0 {name=l122 lab=VSS}
C {lab_pin.sym} -20 1560 0 0 {name=l123 lab=ZA}
C {lab_pin.sym} 20 1560 0 0 {name=l124 lab=VSS}
T {MNM1: 0.42/0.15, output latch NOR2: ZA high (SAB low, a 1) pulls LB low, DO = 1} -20 1610 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 420 1560 0 0 {name=MNM2 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 440 1530 0 0 {name=l125 lab=LB}
C {lab_pin.sym} 440 1590 0 0 {name=l126 lab=VSS}
C {lab_pin.sym} 400 1560 0 0 {name=l127 lab=L}
C {lab_pin.sym} 440 1560 0 0 {name=l128 lab=VSS}
T {MNM2: 0.42/0.15, output latch NOR2: feedback pull-down} 400 1610 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 840 1560 0 0 {name=MPO L=0.15 W=1.68 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 860 1590 0 0 {name=l129 lab=DO}
C {lab_pin.sym} 860 1530 0 0 {name=l130 lab=VDDP}
C {lab_pin.sym} 820 1560 0 0 {name=l131 lab=LB}
C {lab_pin.sym} 860 1560 0 0 {name=l132 lab=VDDP}
T {MPO: 1.68/0.15, DO driver: iso's NAND input plus 5 fF of wire} 820 1610 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1260 1560 0 0 {name=MNO L=0.15 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1280 1530 0 0 {name=l133 lab=DO}
C {lab_pin.sym} 1280 1590 0 0 {name=l134 lab=VSS}
C {lab_pin.sym} 1240 1560 0 0 {name=l135 lab=LB}
C {lab_pin.sym} 1280 1560 0 0 {name=l136 lab=VSS}
T {MNO: 0.84/0.15, DO driver pull-down} 1240 1610 0 0 0.2 0.2 {}
T {sense_amp: latch-type (StrongARM) sense amplifier on VDDP (the port list has no VDD: n-wells on VDDP).} -900 -400 0 0 0.2 0.2 {}
T {SAE low: MR1-MR5 hold SA, SAB, X1, X2 and the tail T at VDDP; the footer is off; the output latch holds DO.} -900 -375 0 0 0.2 0.2 {}
T {SAE high: the resets let go, then SAED (two inverters later) turns the footer on and the pair decides on SBL - SBLB as it is then.} -900 -350 0 0 0.2 0.2 {}
T {The sense lines reach only the gates of MN1 and MN2: no path conducts between them and the latch at any time.} -900 -325 0 0 0.2 0.2 {}
T {SA and SAB each drive one reset drain, one latch pair and one equal output buffer (ZA, ZB): the same load on both sides.} -900 -300 0 0 0.2 0.2 {}
T {ZA and ZB are low while SA and SAB are reset, so the output latch (NOR3 L, NOR2 LB) moves only after the tail fires.} -900 -275 0 0 0.2 0.2 {}
T {RST_B low forces DO = 0. DO = 1 when SBL > SBLB. With VDDP at 0 and every input low, each node has a path to 0 V only.} -900 -250 0 0 0.2 0.2 {}
