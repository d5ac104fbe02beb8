v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -1200 0 0 0 {name=p1 lab=BL[3:0]}
C {iopin.sym} -1200 40 0 0 {name=p2 lab=BLB[3:0]}
C {ipin.sym} -1200 80 0 0 {name=p3 lab=CS[3:0]}
C {ipin.sym} -1200 120 0 0 {name=p4 lab=RDEN}
C {ipin.sym} -1200 160 0 0 {name=p5 lab=WEN}
C {ipin.sym} -1200 200 0 0 {name=p6 lab=D}
C {ipin.sym} -1200 240 0 0 {name=p7 lab=PCH_B}
C {iopin.sym} -1200 280 0 0 {name=p8 lab=SBL}
C {iopin.sym} -1200 320 0 0 {name=p9 lab=SBLB}
C {iopin.sym} -1200 360 0 0 {name=p10 lab=VDDP}
C {iopin.sym} -1200 400 0 0 {name=p11 lab=VDD}
C {iopin.sym} -1200 440 0 0 {name=p12 lab=VSS}
T {colmux_wd: 4:1 column mux with write driver and sense-line precharge (DR-3).} -900 -400 0 0 0.2 0.2 {}
T {Read: RSB[c] = NAND(CS[c], RDEN) low turns on the PMOS pair BL[c] -> SBL, BLB[c] -> SBLB.} -900 -375 0 0 0.2 0.2 {}
T {Write: WS[c] = CS[c] AND WEN turns on the NMOS pair BL[c] -> WD, BLB[c] -> WDB; D = 1 drives WDB low (Q = 1), D = 0 drives WD low.} -900 -350 0 0 0.2 0.2 {}
T {Sleep: the select gates run on VDD (always-on) with CS at the bottom of each NMOS stack. CS[3:0] is clamped low in sleep,} -900 -325 0 0 0.2 0.2 {}
T {so RSB = VDD (read PMOS off) and WS = 0 (write NMOS off) whatever RDEN, WEN and D float to, and a floating RDEN or WEN} -900 -300 0 0 0.2 0.2 {}
T {draws no crowbar current: the bit lines at the clamped VVDD cannot reach SBL, VDDP or the write driver.} -900 -275 0 0 0.2 0.2 {}
T {Write driver and SBL precharge run on VDDP (gated). The mux and select PMOS n-wells are on VDD (the mux's BL side sits at VVDD in sleep);} -900 -250 0 0 0.2 0.2 {}
T {the write driver's (MPDI, MPWD, MPWDB) on VDDP: on VDD their drain junctions fed DI_B, WD and WDB in sleep while only off NMOS drained them (DR-16).} -900 -225 0 0 0.2 0.2 {}
T {SBL and SBLB are held at 0 in sleep by cells/sleep_hold.sch.} -900 -200 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MPRA0 L=0.15 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 30 0 0 {name=l1 lab=RSB0}
C {lab_pin.sym} 20 -30 0 0 {name=l2 lab=VDD}
C {lab_pin.sym} -20 0 0 0 {name=l3 lab=CS[0]}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=VDD}
T {MPRA0: 0.84/0.15, read-select NAND pull-up (CS); CS low holds RSB at VDD in sleep} -20 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 420 0 0 0 {name=MPRB0 L=0.15 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 440 30 0 0 {name=l5 lab=RSB0}
C {lab_pin.sym} 440 -30 0 0 {name=l6 lab=VDD}
C {lab_pin.sym} 400 0 0 0 {name=l7 lab=RDEN}
C {lab_pin.sym} 440 0 0 0 {name=l8 lab=VDD}
T {MPRB0: 0.84/0.15, read-select NAND pull-up (RDEN); the two 3 um mux gates (about 10 fF) are driven low by the NMOS stack} 400 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 840 0 0 0 {name=MNRA0 L=0.15 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 860 -30 0 0 {name=l9 lab=RSB0}
C {lab_pin.sym} 860 30 0 0 {name=l10 lab=XR0}
C {lab_pin.sym} 820 0 0 0 {name=l11 lab=RDEN}
C {lab_pin.sym} 860 0 0 0 {name=l12 lab=VSS}
T {MNRA0: 0.84/0.15, read-select NAND stack, RDEN on top (arrives last)} 820 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1260 0 0 0 {name=MNRB0 L=0.15 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1280 -30 0 0 {name=l13 lab=XR0}
C {lab_pin.sym} 1280 30 0 0 {name=l14 lab=VSS}
C {lab_pin.sym} 1240 0 0 0 {name=l15 lab=CS[0]}
C {lab_pin.sym} 1280 0 0 0 {name=l16 lab=VSS}
T {MNRB0: 0.84/0.15, read-select NAND stack, CS at the bottom: off in sleep, so a floating RDEN draws nothing} 1240 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1680 0 0 0 {name=MPM0 L=0.15 W=3.0 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1700 30 0 0 {name=l17 lab=SBL}
C {lab_pin.sym} 1700 -30 0 0 {name=l18 lab=BL[0]}
C {lab_pin.sym} 1660 0 0 0 {name=l19 lab=RSB0}
C {lab_pin.sym} 1700 0 0 0 {name=l20 lab=VDD}
T {MPM0: 3.0/0.15, read mux: about 2 kohm on; at tt the sense lines reach 150 mV 30 ps after the BL pair (SBL 87 mV when BL has 150; 1 um gave 41 mV)} 1660 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2100 0 0 0 {name=MPMB0 L=0.15 W=3.0 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 30 0 0 {name=l21 lab=SBLB}
C {lab_pin.sym} 2120 -30 0 0 {name=l22 lab=BLB[0]}
C {lab_pin.sym} 2080 0 0 0 {name=l23 lab=RSB0}
C {lab_pin.sym} 2120 0 0 0 {name=l24 lab=VDD}
T {MPMB0: 3.0/0.15, read mux, matched to MPM (equal loss on both sides)} 2080 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 260 0 0 {name=MPWA0 L=0.15 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 290 0 0 {name=l25 lab=WSB0}
C {lab_pin.sym} 20 230 0 0 {name=l26 lab=VDD}
C {lab_pin.sym} -20 260 0 0 {name=l27 lab=CS[0]}
C {lab_pin.sym} 20 260 0 0 {name=l28 lab=VDD}
T {MPWA0: 0.84/0.15, write-select NAND pull-up (CS)} -20 310 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 420 260 0 0 {name=MPWB0 L=0.15 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 440 290 0 0 {name=l29 lab=WSB0}
C {lab_pin.sym} 440 230 0 0 {name=l30 lab=VDD}
C {lab_pin.sym} 400 260 0 0 {name=l31 lab=WEN}
C {lab_pin.sym} 440 260 0 0 {name=l32 lab=VDD}
T {MPWB0: 0.84/0.15, write-select NAND pull-up (WEN)} 400 310 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 840 260 0 0 {name=MNWA0 L=0.15 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 860 230 0 0 {name=l33 lab=WSB0}
C {lab_pin.sym} 860 290 0 0 {name=l34 lab=XW0}
C {lab_pin.sym} 820 260 0 0 {name=l35 lab=WEN}
C {lab_pin.sym} 860 260 0 0 {name=l36 lab=VSS}
T {MNWA0: 0.84/0.15, write-select NAND stack, WEN on top (arrives last)} 820 310 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1260 260 0 0 {name=MNWB0 L=0.15 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1280 230 0 0 {name=l37 lab=XW0}
C {lab_pin.sym} 1280 290 0 0 {name=l38 lab=VSS}
C {lab_pin.sym} 1240 260 0 0 {name=l39 lab=CS[0]}
C {lab_pin.sym} 1280 260 0 0 {name=l40 lab=VSS}
T {MNWB0: 0.84/0.15, write-select NAND stack, CS at the bottom: off in sleep, so a floating WEN draws nothing} 1240 310 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1680 260 0 0 {name=MPWS0 L=0.3 W=1.68 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1700 290 0 0 {name=l41 lab=WS0}
C {lab_pin.sym} 1700 230 0 0 {name=l42 lab=VDD}
C {lab_pin.sym} 1660 260 0 0 {name=l43 lab=WSB0}
C {lab_pin.sym} 1700 260 0 0 {name=l44 lab=VDD}
T {MPWS0: 1.68/0.3, write-select inverter on VDD, off in sleep with VDD across it: L = 0.3 leaks about 5 pA/um at ff, 125 C, L = 0.15 about 0.22 uA/um} 1660 310 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 260 0 0 {name=MNWS0 L=0.15 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 230 0 0 {name=l45 lab=WS0}
C {lab_pin.sym} 2120 290 0 0 {name=l46 lab=VSS}
C {lab_pin.sym} 2080 260 0 0 {name=l47 lab=WSB0}
C {lab_pin.sym} 2120 260 0 0 {name=l48 lab=VSS}
T {MNWS0: 0.84/0.15, write-select inverter pull-down: holds WS at 0 in sleep (input at VDD)} 2080 310 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 520 0 0 {name=MNP0 L=0.15 W=1.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 490 0 0 {name=l49 lab=BL[0]}
C {lab_pin.sym} 20 550 0 0 {name=l50 lab=WD}
C {lab_pin.sym} -20 520 0 0 {name=l51 lab=WS0}
C {lab_pin.sym} 20 520 0 0 {name=l52 lab=VSS}
T {MNP0: 1.5/0.15, write pass gate: with the 3 um driver, about 1.3 kohm in series; WEN to a 20 fF BL at 10 % of VDD takes 0.26 ns at tt and 0.34 ns at fs, 1.62 V, 125 C, the slowest (cell fighting)} -20 570 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 420 520 0 0 {name=MNPB0 L=0.15 W=1.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 440 490 0 0 {name=l53 lab=BLB[0]}
C {lab_pin.sym} 440 550 0 0 {name=l54 lab=WDB}
C {lab_pin.sym} 400 520 0 0 {name=l55 lab=WS0}
C {lab_pin.sym} 440 520 0 0 {name=l56 lab=VSS}
T {MNPB0: 1.5/0.15, write pass gate, matched to MNP} 400 570 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 780 0 0 {name=MPRA1 L=0.15 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 810 0 0 {name=l57 lab=RSB1}
C {lab_pin.sym} 20 750 0 0 {name=l58 lab=VDD}
C {lab_pin.sym} -20 780 0 0 {name=l59 lab=CS[1]}
C {lab_pin.sym} 20 780 0 0 {name=l60 lab=VDD}
T {MPRA1: 0.84/0.15, read-select NAND pull-up (CS); CS low holds RSB at VDD in sleep} -20 830 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 420 780 0 0 {name=MPRB1 L=0.15 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 440 810 0 0 {name=l61 lab=RSB1}
C {lab_pin.sym} 440 750 0 0 {name=l62 lab=VDD}
C {lab_pin.sym} 400 780 0 0 {name=l63 lab=RDEN}
C {lab_pin.sym} 440 780 0 0 {name=l64 lab=VDD}
T {MPRB1: 0.84/0.15, read-select NAND pull-up (RDEN); the two 3 um mux gates (about 10 fF) are driven low by the NMOS stack} 400 830 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 840 780 0 0 {name=MNRA1 L=0.15 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 860 750 0 0 {name=l65 lab=RSB1}
C {lab_pin.sym} 860 810 0 0 {name=l66 lab=XR1}
C {lab_pin.sym} 820 780 0 0 {name=l67 lab=RDEN}
C {lab_pin.sym} 860 780 0 0 {name=l68 lab=VSS}
T {MNRA1: 0.84/0.15, read-select NAND stack, RDEN on top (arrives last)} 820 830 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1260 780 0 0 {name=MNRB1 L=0.15 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1280 750 0 0 {name=l69 lab=XR1}
C {lab_pin.sym} 1280 810 0 0 {name=l70 lab=VSS}
C {lab_pin.sym} 1240 780 0 0 {name=l71 lab=CS[1]}
C {lab_pin.sym} 1280 780 0 0 {name=l72 lab=VSS}
T {MNRB1: 0.84/0.15, read-select NAND stack, CS at the bottom: off in sleep, so a floating RDEN draws nothing} 1240 830 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1680 780 0 0 {name=MPM1 L=0.15 W=3.0 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1700 810 0 0 {name=l73 lab=SBL}
C {lab_pin.sym} 1700 750 0 0 {name=l74 lab=BL[1]}
C {lab_pin.sym} 1660 780 0 0 {name=l75 lab=RSB1}
C {lab_pin.sym} 1700 780 0 0 {name=l76 lab=VDD}
T {MPM1: 3.0/0.15, read mux: about 2 kohm on; at tt the sense lines reach 150 mV 30 ps after the BL pair (SBL 87 mV when BL has 150; 1 um gave 41 mV)} 1660 830 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2100 780 0 0 {name=MPMB1 L=0.15 W=3.0 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 810 0 0 {name=l77 lab=SBLB}
C {lab_pin.sym} 2120 750 0 0 {name=l78 lab=BLB[1]}
C {lab_pin.sym} 2080 780 0 0 {name=l79 lab=RSB1}
C {lab_pin.sym} 2120 780 0 0 {name=l80 lab=VDD}
T {MPMB1: 3.0/0.15, read mux, matched to MPM (equal loss on both sides)} 2080 830 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1040 0 0 {name=MPWA1 L=0.15 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1070 0 0 {name=l81 lab=WSB1}
C {lab_pin.sym} 20 1010 0 0 {name=l82 lab=VDD}
C {lab_pin.sym} -20 1040 0 0 {name=l83 lab=CS[1]}
C {lab_pin.sym} 20 1040 0 0 {name=l84 lab=VDD}
T {MPWA1: 0.84/0.15, write-select NAND pull-up (CS)} -20 1090 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 420 1040 0 0 {name=MPWB1 L=0.15 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 440 1070 0 0 {name=l85 lab=WSB1}
C {lab_pin.sym} 440 1010 0 0 {name=l86 lab=VDD}
C {lab_pin.sym} 400 1040 0 0 {name=l87 lab=WEN}
C {lab_pin.sym} 440 1040 0 0 {name=l88 lab=VDD}
T {MPWB1: 0.84/0.15, write-select NAND pull-up (WEN)} 400 1090 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 840 1040 0 0 {name=MNWA1 L=0.15 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 860 1010 0 0 {name=l89 lab=WSB1}
C {lab_pin.sym} 860 1070 0 0 {name=l90 lab=XW1}
C {lab_pin.sym} 820 1040 0 0 {name=l91 lab=WEN}
C {lab_pin.sym} 860 1040 0 0 {name=l92 lab=VSS}
T {MNWA1: 0.84/0.15, write-select NAND stack, WEN on top (arrives last)} 820 1090 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1260 1040 0 0 {name=MNWB1 L=0.15 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1280 1010 0 0 {name=l93 lab=XW1}
C {lab_pin.sym} 1280 1070 0 0 {name=l94 lab=VSS}
C {lab_pin.sym} 1240 1040 0 0 {name=l95 lab=CS[1]}
C {lab_pin.sym} 1280 1040 0 0 {name=l96 lab=VSS}
T {MNWB1: 0.84/0.15, write-select NAND stack, CS at the bottom: off in sleep, so a floating WEN draws nothing} 1240 1090 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1680 1040 0 0 {name=MPWS1 L=0.3 W=1.68 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1700 1070 0 0 {name=l97 lab=WS1}
C {lab_pin.sym} 1700 1010 0 0 {name=l98 lab=VDD}
C {lab_pin.sym} 1660 1040 0 0 {name=l99 lab=WSB1}
C {lab_pin.sym} 1700 1040 0 0 {name=l100 lab=VDD}
T {MPWS1: 1.68/0.3, write-select inverter on VDD, off in sleep with VDD across it: L = 0.3 leaks about 5 pA/um at ff, 125 C, L = 0.15 about 0.22 uA/um} 1660 1090 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 1040 0 0 {name=MNWS1 L=0.15 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 1010 0 0 {name=l101 lab=WS1}
C {lab_pin.sym} 2120 1070 0 0 {name=l102 lab=VSS}
C {lab_pin.sym} 2080 1040 0 0 {name=l103 lab=WSB1}
C {lab_pin.sym} 2120 1040 0 0 {name=l104 lab=VSS}
T {MNWS1: 0.84/0.15, write-select inverter pull-down: holds WS at 0 in sleep (input at VDD)} 2080 1090 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1300 0 0 {name=MNP1 L=0.15 W=1.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1270 0 0 {name=l105 lab=BL[1]}
C {lab_pin.sym} 20 1330 0 0 {name=l106 lab=WD}
C {lab_pin.sym} -20 1300 0 0 {name=l107 lab=WS1}
C {lab_pin.sym} 20 1300 0 0 {name=l108 lab=VSS}
T {MNP1: 1.5/0.15, write pass gate: with the 3 um driver, about 1.3 kohm in series; WEN to a 20 fF BL at 10 % of VDD takes 0.26 ns at tt and 0.34 ns at fs, 1.62 V, 125 C, the slowest (cell fighting)} -20 1350 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 420 1300 0 0 {name=MNPB1 L=0.15 W=1.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 440 1270 0 0 {name=l109 lab=BLB[1]}
C {lab_pin.sym} 440 1330 0 0 {name=l110 lab=WDB}
C {lab_pin.sym} 400 1300 0 0 {name=l111 lab=WS1}
C {lab_pin.sym} 440 1300 0 0 {name=l112 lab=VSS}
T {MNPB1: 1.5/0.15, write pass gate, matched to MNP} 400 1350 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1560 0 0 {name=MPRA2 L=0.15 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1590 0 0 {name=l113 lab=RSB2}
C {lab_pin.sym} 20 1530 0 0 {name=l114 lab=VDD}
C {lab_pin.sym} -20 1560 0 0 {name=l115 lab=CS[2]}
C {lab_pin.sym} 20 1560 0 0 {name=l116 lab=VDD}
T {MPRA2: 0.84/0.15, read-select NAND pull-up (CS); CS low holds RSB at VDD in sleep} -20 1610 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 420 1560 0 0 {name=MPRB2 L=0.15 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 440 1590 0 0 {name=l117 lab=RSB2}
C {lab_pin.sym} 440 1530 0 0 {name=l118 lab=VDD}
C {lab_pin.sym} 400 1560 0 0 {name=l119 lab=RDEN}
C {lab_pin.sym} 440 1560 0 0 {name=l120 lab=VDD}
T {MPRB2: 0.84/0.15, read-select NAND pull-up (RDEN); the two 3 um mux gates (about 10 fF) are driven low by the NMOS stack} 400 1610 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 840 1560 0 0 {name=MNRA2 L=0.15 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 860 1530 0 0 {name=l121 lab=RSB2}
C {lab_pin.sym} 860 1590 0 0 {name=l122 lab=XR2}
C {lab_pin.sym} 820 1560 0 0 {name=l123 lab=RDEN}
C {lab_pin.sym} 860 1560 0 0 {name=l124 lab=VSS}
T {MNRA2: 0.84/0.15, read-select NAND stack, RDEN on top (arrives last)} 820 1610 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1260 1560 0 0 {name=MNRB2 L=0.15 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1280 1530 0 0 {name=l125 lab=XR2}
C {lab_pin.sym} 1280 1590 0 0 {name=l126 lab=VSS}
C {lab_pin.sym} 1240 1560 0 0 {name=l127 lab=CS[2]}
C {lab_pin.sym} 1280 1560 0 0 {name=l128 lab=VSS}
T {MNRB2: 0.84/0.15, read-select NAND stack, CS at the bottom: off in sleep, so a floating RDEN draws nothing} 1240 1610 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1680 1560 0 0 {name=MPM2 L=0.15 W=3.0 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1700 1590 0 0 {name=l129 lab=SBL}
C {lab_pin.sym} 1700 1530 0 0 {name=l130 lab=BL[2]}
C {lab_pin.sym} 1660 1560 0 0 {name=l131 lab=RSB2}
C {lab_pin.sym} 1700 1560 0 0 {name=l132 lab=VDD}
T {MPM2: 3.0/0.15, read mux: about 2 kohm on; at tt the sense lines reach 150 mV 30 ps after the BL pair (SBL 87 mV when BL has 150; 1 um gave 41 mV)} 1660 1610 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2100 1560 0 0 {name=MPMB2 L=0.15 W=3.0 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 1590 0 0 {name=l133 lab=SBLB}
C {lab_pin.sym} 2120 1530 0 0 {name=l134 lab=BLB[2]}
C {lab_pin.sym} 2080 1560 0 0 {name=l135 lab=RSB2}
C {lab_pin.sym} 2120 1560 0 0 {name=l136 lab=VDD}
T {MPMB2: 3.0/0.15, read mux, matched to MPM (equal loss on both sides)} 2080 1610 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1820 0 0 {name=MPWA2 L=0.15 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1850 0 0 {name=l137 lab=WSB2}
C {lab_pin.sym} 20 1790 0 0 {name=l138 lab=VDD}
C {lab_pin.sym} -20 1820 0 0 {name=l139 lab=CS[2]}
C {lab_pin.sym} 20 1820 0 0 {name=l140 lab=VDD}
T {MPWA2: 0.84/0.15, write-select NAND pull-up (CS)} -20 1870 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 420 1820 0 0 {name=MPWB2 L=0.15 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 440 1850 0 0 {name=l141 lab=WSB2}
C {lab_pin.sym} 440 1790 0 0 {name=l142 lab=VDD}
C {lab_pin.sym} 400 1820 0 0 {name=l143 lab=WEN}
C {lab_pin.sym} 440 1820 0 0 {name=l144 lab=VDD}
T {MPWB2: 0.84/0.15, write-select NAND pull-up (WEN)} 400 1870 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 840 1820 0 0 {name=MNWA2 L=0.15 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 860 1790 0 0 {name=l145 lab=WSB2}
C {lab_pin.sym} 860 1850 0 0 {name=l146 lab=XW2}
C {lab_pin.sym} 820 1820 0 0 {name=l147 lab=WEN}
C {lab_pin.sym} 860 1820 0 0 {name=l148 lab=VSS}
T {MNWA2: 0.84/0.15, write-select NAND stack, WEN on top (arrives last)} 820 1870 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1260 1820 0 0 {name=MNWB2 L=0.15 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1280 1790 0 0 {name=l149 lab=XW2}
C {lab_pin.sym} 1280 1850 0 0 {name=l150 lab=VSS}
C {lab_pin.sym} 1240 1820 0 0 {name=l151 lab=CS[2]}
C {lab_pin.sym} 1280 1820 0 0 {name=l152 lab=VSS}
T {MNWB2: 0.84/0.15, write-select NAND stack, CS at the bottom: off in sleep, so a floating WEN draws nothing} 1240 1870 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1680 1820 0 0 {name=MPWS2 L=0.3 W=1.68 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1700 1850 0 0 {name=l153 lab=WS2}
C {lab_pin.sym} 1700 1790 0 0 {name=l154 lab=VDD}
C {lab_pin.sym} 1660 1820 0 0 {name=l155 lab=WSB2}
C {lab_pin.sym} 1700 1820 0 0 {name=l156 lab=VDD}
T {MPWS2: 1.68/0.3, write-select inverter on VDD, off in sleep with VDD across it: L = 0.3 leaks about 5 pA/um at ff, 125 C, L = 0.15 about 0.22 uA/um} 1660 1870 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 1820 0 0 {name=MNWS2 L=0.15 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 1790 0 0 {name=l157 lab=WS2}
C {lab_pin.sym} 2120 1850 0 0 {name=l158 lab=VSS}
C {lab_pin.sym} 2080 1820 0 0 {name=l159 lab=WSB2}
C {lab_pin.sym} 2120 1820 0 0 {name=l160 lab=VSS}
T {MNWS2: 0.84/0.15, write-select inverter pull-down: holds WS at 0 in sleep (input at VDD)} 2080 1870 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 2080 0 0 {name=MNP2 L=0.15 W=1.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 2050 0 0 {name=l161 lab=BL[2]}
C {lab_pin.sym} 20 2110 0 0 {name=l162 lab=WD}
C {lab_pin.sym} -20 2080 0 0 {name=l163 lab=WS2}
C {lab_pin.sym} 20 2080 0 0 {name=l164 lab=VSS}
T {MNP2: 1.5/0.15, write pass gate: with the 3 um driver, about 1.3 kohm in series; WEN to a 20 fF BL at 10 % of VDD takes 0.26 ns at tt and 0.34 ns at fs, 1.62 V, 125 C, the slowest (cell fighting)} -20 2130 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 420 2080 0 0 {name=MNPB2 L=0.15 W=1.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 440 2050 0 0 {name=l165 lab=BLB[2]}
C {lab_pin.sym} 440 2110 0 0 {name=l166 lab=WDB}
C {lab_pin.sym} 400 2080 0 0 {name=l167 lab=WS2}
C {lab_pin.sym} 440 2080 0 0 {name=l168 lab=VSS}
T {MNPB2: 1.5/0.15, write pass gate, matched to MNP} 400 2130 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 2340 0 0 {name=MPRA3 L=0.15 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 2370 0 0 {name=l169 lab=RSB3}
C {lab_pin.sym} 20 2310 0 0 {name=l170 lab=VDD}
C {lab_pin.sym} -20 2340 0 0 {name=l171 lab=CS[3]}
C {lab_pin.sym} 20 2340 0 0 {name=l172 lab=VDD}
T {MPRA3: 0.84/0.15, read-select NAND pull-up (CS); CS low holds RSB at VDD in sleep} -20 2390 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 420 2340 0 0 {name=MPRB3 L=0.15 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 440 2370 0 0 {name=l173 lab=RSB3}
C {lab_pin.sym} 440 2310 0 0 {name=l174 lab=VDD}
C {lab_pin.sym} 400 2340 0 0 {name=l175 lab=RDEN}
C {lab_pin.sym} 440 2340 0 0 {name=l176 lab=VDD}
T {MPRB3: 0.84/0.15, read-select NAND pull-up (RDEN); the two 3 um mux gates (about 10 fF) are driven low by the NMOS stack} 400 2390 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 840 2340 0 0 {name=MNRA3 L=0.15 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 860 2310 0 0 {name=l177 lab=RSB3}
C {lab_pin.sym} 860 2370 0 0 {name=l178 lab=XR3}
C {lab_pin.sym} 820 2340 0 0 {name=l179 lab=RDEN}
C {lab_pin.sym} 860 2340 0 0 {name=l180 lab=VSS}
T {MNRA3: 0.84/0.15, read-select NAND stack, RDEN on top (arrives last)} 820 2390 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1260 2340 0 0 {name=MNRB3 L=0.15 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1280 2310 0 0 {name=l181 lab=XR3}
C {lab_pin.sym} 1280 2370 0 0 {name=l182 lab=VSS}
C {lab_pin.sym} 1240 2340 0 0 {name=l183 lab=CS[3]}
C {lab_pin.sym} 1280 2340 0 0 {name=l184 lab=VSS}
T {MNRB3: 0.84/0.15, read-select NAND stack, CS at the bottom: off in sleep, so a floating RDEN draws nothing} 1240 2390 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1680 2340 0 0 {name=MPM3 L=0.15 W=3.0 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1700 2370 0 0 {name=l185 lab=SBL}
C {lab_pin.sym} 1700 2310 0 0 {name=l186 lab=BL[3]}
C {lab_pin.sym} 1660 2340 0 0 {name=l187 lab=RSB3}
C {lab_pin.sym} 1700 2340 0 0 {name=l188 lab=VDD}
T {MPM3: 3.0/0.15, read mux: about 2 kohm on; at tt the sense lines reach 150 mV 30 ps after the BL pair (SBL 87 mV when BL has 150; 1 um gave 41 mV)} 1660 2390 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2100 2340 0 0 {name=MPMB3 L=0.15 W=3.0 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 2370 0 0 {name=l189 lab=SBLB}
C {lab_pin.sym} 2120 2310 0 0 {name=l190 lab=BLB[3]}
C {lab_pin.sym} 2080 2340 0 0 {name=l191 lab=RSB3}
C {lab_pin.sym} 2120 2340 0 0 {name=l192 lab=VDD}
T {MPMB3: 3.0/0.15, read mux, matched to MPM (equal loss on both sides)} 2080 2390 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 2600 0 0 {name=MPWA3 L=0.15 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 2630 0 0 {name=l193 lab=WSB3}
C {lab_pin.sym} 20 2570 0 0 {name=l194 lab=VDD}
C {lab_pin.sym} -20 2600 0 0 {name=l195 lab=CS[3]}
C {lab_pin.sym} 20 2600 0 0 {name=l196 lab=VDD}
T {MPWA3: 0.84/0.15, write-select NAND pull-up (CS)} -20 2650 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 420 2600 0 0 {name=MPWB3 L=0.15 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 440 2630 0 0 {name=l197 lab=WSB3}
C {lab_pin.sym} 440 2570 0 0 {name=l198 lab=VDD}
C {lab_pin.sym} 400 2600 0 0 {name=l199 lab=WEN}
C {lab_pin.sym} 440 2600 0 0 {name=l200 lab=VDD}
T {MPWB3: 0.84/0.15, write-select NAND pull-up (WEN)} 400 2650 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 840 2600 0 0 {name=MNWA3 L=0.15 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 860 2570 0 0 {name=l201 lab=WSB3}
C {lab_pin.sym} 860 2630 0 0 {name=l202 lab=XW3}
C {lab_pin.sym} 820 2600 0 0 {name=l203 lab=WEN}
C {lab_pin.sym} 860 2600 0 0 {name=l204 lab=VSS}
T {MNWA3: 0.84/0.15, write-select NAND stack, WEN on top (arrives last)} 820 2650 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1260 2600 0 0 {name=MNWB3 L=0.15 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1280 2570 0 0 {name=l205 lab=XW3}
C {lab_pin.sym} 1280 2630 0 0 {name=l206 lab=VSS}
C {lab_pin.sym} 1240 2600 0 0 {name=l207 lab=CS[3]}
C {lab_pin.sym} 1280 2600 0 0 {name=l208 lab=VSS}
T {MNWB3: 0.84/0.15, write-select NAND stack, CS at the bottom: off in sleep, so a floating WEN draws nothing} 1240 2650 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1680 2600 0 0 {name=MPWS3 L=0.3 W=1.68 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1700 2630 0 0 {name=l209 lab=WS3}
C {lab_pin.sym} 1700 2570 0 0 {name=l210 lab=VDD}
C {lab_pin.sym} 1660 2600 0 0 {name=l211 lab=WSB3}
C {lab_pin.sym} 1700 2600 0 0 {name=l212 lab=VDD}
T {MPWS3: 1.68/0.3, write-select inverter on VDD, off in sleep with VDD across it: L = 0.3 leaks about 5 pA/um at ff, 125 C, L = 0.15 about 0.22 uA/um} 1660 2650 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 2600 0 0 {name=MNWS3 L=0.15 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 2570 0 0 {name=l213 lab=WS3}
C {lab_pin.sym} 2120 2630 0 0 {name=l214 lab=VSS}
C {lab_pin.sym} 2080 2600 0 0 {name=l215 lab=WSB3}
C {lab_pin.sym} 2120 2600 0 0 {name=l216 lab=VSS}
T {MNWS3: 0.84/0.15, write-select inverter pull-down: holds WS at 0 in sleep (input at VDD)} 2080 2650 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 2860 0 0 {name=MNP3 L=0.15 W=1.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 2830 0 0 {name=l217 lab=BL[3]}
C {lab_pin.sym} 20 2890 0 0 {name=l218 lab=WD}
C {lab_pin.sym} -20 2860 0 0 {name=l219 lab=WS3}
C {lab_pin.sym} 20 2860 0 0 {name=l220 lab=VSS}
T {MNP3: 1.5/0.15, write pass gate: with the 3 um driver, about 1.3 kohm in series; WEN to a 20 fF BL at 10 % of VDD takes 0.26 ns at tt and 0.34 ns at fs, 1.62 V, 125 C, the slowest (cell fighting)} -20 2910 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 420 2860 0 0 {name=MNPB3 L=0.15 W=1.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 440 2830 0 0 {name=l221 lab=BLB[3]}
C {lab_pin.sym} 440 2890 0 0 {name=l222 lab=WDB}
C {lab_pin.sym} 400 2860 0 0 {name=l223 lab=WS3}
C {lab_pin.sym} 440 2860 0 0 {name=l224 lab=VSS}
T {MNPB3: 1.5/0.15, write pass gate, matched to MNP} 400 2910 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 3120 0 0 {name=MPDI L=0.15 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 3150 0 0 {name=l225 lab=DI_B}
C {lab_pin.sym} 20 3090 0 0 {name=l226 lab=VDDP}
C {lab_pin.sym} -20 3120 0 0 {name=l227 lab=D}
C {lab_pin.sym} 20 3120 0 0 {name=l228 lab=VDDP}
T {MPDI: 0.84/0.15, data inverter: drives only the WD inverter (4.5 um of gate); n-well on VDDP} -20 3170 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 420 3120 0 0 {name=MNDI L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 440 3090 0 0 {name=l229 lab=DI_B}
C {lab_pin.sym} 440 3150 0 0 {name=l230 lab=VSS}
C {lab_pin.sym} 400 3120 0 0 {name=l231 lab=D}
C {lab_pin.sym} 440 3120 0 0 {name=l232 lab=VSS}
T {MNDI: 0.42/0.15, data inverter pull-down; D is set up well before WEN, so speed is not needed} 400 3170 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 840 3120 0 0 {name=MPWD L=0.15 W=1.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 860 3150 0 0 {name=l233 lab=WD}
C {lab_pin.sym} 860 3090 0 0 {name=l234 lab=VDDP}
C {lab_pin.sym} 820 3120 0 0 {name=l235 lab=DI_B}
C {lab_pin.sym} 860 3120 0 0 {name=l236 lab=VDDP}
T {MPWD: 1.5/0.15, write driver high side: only holds WD high (the precharged BL is already high); n-well on VDDP} 820 3170 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1260 3120 0 0 {name=MNWD L=0.15 W=3 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1280 3090 0 0 {name=l237 lab=WD}
C {lab_pin.sym} 1280 3150 0 0 {name=l238 lab=VSS}
C {lab_pin.sym} 1240 3120 0 0 {name=l239 lab=DI_B}
C {lab_pin.sym} 1280 3120 0 0 {name=l240 lab=VSS}
T {MNWD: 3/0.15, write driver pull-down for D = 0: 3 um, twice the pass gate, so the pass gate sets the current} 1240 3170 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1680 3120 0 0 {name=MPWDB L=0.15 W=1.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1700 3150 0 0 {name=l241 lab=WDB}
C {lab_pin.sym} 1700 3090 0 0 {name=l242 lab=VDDP}
C {lab_pin.sym} 1660 3120 0 0 {name=l243 lab=D}
C {lab_pin.sym} 1700 3120 0 0 {name=l244 lab=VDDP}
T {MPWDB: 1.5/0.15, write driver high side for WDB, matched to MPWD; n-well on VDDP} 1660 3170 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 3120 0 0 {name=MNWDB L=0.15 W=3 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 3090 0 0 {name=l245 lab=WDB}
C {lab_pin.sym} 2120 3150 0 0 {name=l246 lab=VSS}
C {lab_pin.sym} 2080 3120 0 0 {name=l247 lab=D}
C {lab_pin.sym} 2120 3120 0 0 {name=l248 lab=VSS}
T {MNWDB: 3/0.15, write driver pull-down for D = 1 (pulls BLB low, Q = 1), matched to MNWD} 2080 3170 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 3380 0 0 {name=MPS L=0.15 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 3410 0 0 {name=l249 lab=SBL}
C {lab_pin.sym} 20 3350 0 0 {name=l250 lab=VDDP}
C {lab_pin.sym} -20 3380 0 0 {name=l251 lab=PCH_B}
C {lab_pin.sym} 20 3380 0 0 {name=l252 lab=VDD}
T {MPS: 0.84/0.15, SBL precharge to VDDP: restores a 300 mV swing on 10 fF in well under 1 ns} -20 3430 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 420 3380 0 0 {name=MPSB L=0.15 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 440 3410 0 0 {name=l253 lab=SBLB}
C {lab_pin.sym} 440 3350 0 0 {name=l254 lab=VDDP}
C {lab_pin.sym} 400 3380 0 0 {name=l255 lab=PCH_B}
C {lab_pin.sym} 440 3380 0 0 {name=l256 lab=VDD}
T {MPSB: 0.84/0.15, SBLB precharge, matched to MPS} 400 3430 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 840 3380 0 0 {name=MPSE L=0.15 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 860 3410 0 0 {name=l257 lab=SBL}
C {lab_pin.sym} 860 3350 0 0 {name=l258 lab=SBLB}
C {lab_pin.sym} 820 3380 0 0 {name=l259 lab=PCH_B}
C {lab_pin.sym} 860 3380 0 0 {name=l260 lab=VDD}
T {MPSE: 0.84/0.15, SBL/SBLB equaliser: removes the last offset the two precharge devices leave} 820 3430 0 0 0.2 0.2 {}
