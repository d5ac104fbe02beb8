v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -1200 0 0 0 {name=p1 lab=QEN}
C {ipin.sym} -1200 40 0 0 {name=p2 lab=QEN_B}
C {ipin.sym} -1200 80 0 0 {name=p3 lab=DO[3:0]}
C {opin.sym} -1200 120 0 0 {name=p4 lab=Q[3:0]}
C {iopin.sym} -1200 160 0 0 {name=p5 lab=WL[15:0]}
C {iopin.sym} -1200 200 0 0 {name=p6 lab=RWL}
C {iopin.sym} -1200 240 0 0 {name=p7 lab=PCH_B}
C {iopin.sym} -1200 280 0 0 {name=p8 lab=CS[3:0]}
C {iopin.sym} -1200 320 0 0 {name=p9 lab=VDD}
C {iopin.sym} -1200 360 0 0 {name=p10 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MPD0 L=0.15 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 30 0 0 {name=l1 lab=QB0}
C {lab_pin.sym} 20 -30 0 0 {name=l2 lab=VDD}
C {lab_pin.sym} -20 0 0 0 {name=l3 lab=DO[0]}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=VDD}
T {MPD0: 0.84/0.15, NAND pull-up; one DO input load for the sense amp} -20 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 420 0 0 0 {name=MPQ0 L=0.15 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 440 30 0 0 {name=l5 lab=QB0}
C {lab_pin.sym} 440 -30 0 0 {name=l6 lab=VDD}
C {lab_pin.sym} 400 0 0 0 {name=l7 lab=QEN}
C {lab_pin.sym} 440 0 0 0 {name=l8 lab=VDD}
T {MPQ0: 0.84/0.15, NAND pull-up; holds QB high while QEN = 0} 400 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 840 0 0 0 {name=MND0 L=0.15 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 860 -30 0 0 {name=l9 lab=QB0}
C {lab_pin.sym} 860 30 0 0 {name=l10 lab=X0}
C {lab_pin.sym} 820 0 0 0 {name=l11 lab=DO[0]}
C {lab_pin.sym} 860 0 0 0 {name=l12 lab=VSS}
T {MND0: 0.84/0.15, NAND top (DO): 2x so the stack matches the pull-up} 820 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1260 0 0 0 {name=MNQ0 L=0.15 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1280 -30 0 0 {name=l13 lab=X0}
C {lab_pin.sym} 1280 30 0 0 {name=l14 lab=VSS}
C {lab_pin.sym} 1240 0 0 0 {name=l15 lab=QEN}
C {lab_pin.sym} 1280 0 0 0 {name=l16 lab=VSS}
T {MNQ0: 0.84/0.15, NAND bottom (QEN): off in sleep, so a floating DO draws nothing} 1240 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1680 0 0 0 {name=MPO0 L=0.3 W=1.68 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1700 30 0 0 {name=l17 lab=Q[0]}
C {lab_pin.sym} 1700 -30 0 0 {name=l18 lab=VDD}
C {lab_pin.sym} 1660 0 0 0 {name=l19 lab=QB0}
C {lab_pin.sym} 1700 0 0 0 {name=l20 lab=VDD}
T {MPO0: 1.68/0.3, Q driver: 10 fF in about 150 ps at ss; L 0.3 because it sits off with VDD across it in sleep (0.2 uA/um at L 0.15, ff 125 C)} 1660 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 0 0 0 {name=MNO0 L=0.15 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 -30 0 0 {name=l21 lab=Q[0]}
C {lab_pin.sym} 2120 30 0 0 {name=l22 lab=VSS}
C {lab_pin.sym} 2080 0 0 0 {name=l23 lab=QB0}
C {lab_pin.sym} 2120 0 0 0 {name=l24 lab=VSS}
T {MNO0: 0.84/0.15, Q driver pull-down, half the pull-up width} 2080 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 260 0 0 {name=MPD1 L=0.15 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 290 0 0 {name=l25 lab=QB1}
C {lab_pin.sym} 20 230 0 0 {name=l26 lab=VDD}
C {lab_pin.sym} -20 260 0 0 {name=l27 lab=DO[1]}
C {lab_pin.sym} 20 260 0 0 {name=l28 lab=VDD}
T {MPD1: 0.84/0.15, NAND pull-up; one DO input load for the sense amp} -20 310 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 420 260 0 0 {name=MPQ1 L=0.15 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 440 290 0 0 {name=l29 lab=QB1}
C {lab_pin.sym} 440 230 0 0 {name=l30 lab=VDD}
C {lab_pin.sym} 400 260 0 0 {name=l31 lab=QEN}
C {lab_pin.sym} 440 260 0 0 {name=l32 lab=VDD}
T {MPQ1: 0.84/0.15, NAND pull-up; holds QB high while QEN = 0} 400 310 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 840 260 0 0 {name=MND1 L=0.15 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 860 230 0 0 {name=l33 lab=QB1}
C {lab_pin.sym} 860 290 0 0 {name=l34 lab=X1}
C {lab_pin.sym} 820 260 0 0 {name=l35 lab=DO[1]}
C {lab_pin.sym} 860 260 0 0 {name=l36 lab=VSS}
T {MND1: 0.84/0.15, NAND top (DO): 2x so the stack matches the pull-up} 820 310 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1260 260 0 0 {name=MNQ1 L=0.15 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1280 230 0 0 {name=l37 lab=X1}
C {lab_pin.sym} 1280 290 0 0 {name=l38 lab=VSS}
C {lab_pin.sym} 1240 260 0 0 {name=l39 lab=QEN}
C {lab_pin.sym} 1280 260 0 0 {name=l40 lab=VSS}
T {MNQ1: 0.84/0.15, NAND bottom (QEN): off in sleep, so a floating DO draws nothing} 1240 310 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1680 260 0 0 {name=MPO1 L=0.3 W=1.68 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1700 290 0 0 {name=l41 lab=Q[1]}
C {lab_pin.sym} 1700 230 0 0 {name=l42 lab=VDD}
C {lab_pin.sym} 1660 260 0 0 {name=l43 lab=QB1}
C {lab_pin.sym} 1700 260 0 0 {name=l44 lab=VDD}
T {MPO1: 1.68/0.3, Q driver: 10 fF in about 150 ps at ss; L 0.3 because it sits off with VDD across it in sleep (0.2 uA/um at L 0.15, ff 125 C)} 1660 310 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 260 0 0 {name=MNO1 L=0.15 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 230 0 0 {name=l45 lab=Q[1]}
C {lab_pin.sym} 2120 290 0 0 {name=l46 lab=VSS}
C {lab_pin.sym} 2080 260 0 0 {name=l47 lab=QB1}
C {lab_pin.sym} 2120 260 0 0 {name=l48 lab=VSS}
T {MNO1: 0.84/0.15, Q driver pull-down, half the pull-up width} 2080 310 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 520 0 0 {name=MPD2 L=0.15 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 550 0 0 {name=l49 lab=QB2}
C {lab_pin.sym} 20 490 0 0 {name=l50 lab=VDD}
C {lab_pin.sym} -20 520 0 0 {name=l51 lab=DO[2]}
C {lab_pin.sym} 20 520 0 0 {name=l52 lab=VDD}
T {MPD2: 0.84/0.15, NAND pull-up; one DO input load for the sense amp} -20 570 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 420 520 0 0 {name=MPQ2 L=0.15 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 440 550 0 0 {name=l53 lab=QB2}
C {lab_pin.sym} 440 490 0 0 {name=l54 lab=VDD}
C {lab_pin.sym} 400 520 0 0 {name=l55 lab=QEN}
C {lab_pin.sym} 440 520 0 0 {name=l56 lab=VDD}
T {MPQ2: 0.84/0.15, NAND pull-up; holds QB high while QEN = 0} 400 570 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 840 520 0 0 {name=MND2 L=0.15 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 860 490 0 0 {name=l57 lab=QB2}
C {lab_pin.sym} 860 550 0 0 {name=l58 lab=X2}
C {lab_pin.sym} 820 520 0 0 {name=l59 lab=DO[2]}
C {lab_pin.sym} 860 520 0 0 {name=l60 lab=VSS}
T {MND2: 0.84/0.15, NAND top (DO): 2x so the stack matches the pull-up} 820 570 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1260 520 0 0 {name=MNQ2 L=0.15 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1280 490 0 0 {name=l61 lab=X2}
C {lab_pin.sym} 1280 550 0 0 {name=l62 lab=VSS}
C {lab_pin.sym} 1240 520 0 0 {name=l63 lab=QEN}
C {lab_pin.sym} 1280 520 0 0 {name=l64 lab=VSS}
T {MNQ2: 0.84/0.15, NAND bottom (QEN): off in sleep, so a floating DO draws nothing} 1240 570 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1680 520 0 0 {name=MPO2 L=0.3 W=1.68 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1700 550 0 0 {name=l65 lab=Q[2]}
C {lab_pin.sym} 1700 490 0 0 {name=l66 lab=VDD}
C {lab_pin.sym} 1660 520 0 0 {name=l67 lab=QB2}
C {lab_pin.sym} 1700 520 0 0 {name=l68 lab=VDD}
T {MPO2: 1.68/0.3, Q driver: 10 fF in about 150 ps at ss; L 0.3 because it sits off with VDD across it in sleep (0.2 uA/um at L 0.15, ff 125 C)} 1660 570 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 520 0 0 {name=MNO2 L=0.15 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 490 0 0 {name=l69 lab=Q[2]}
C {lab_pin.sym} 2120 550 0 0 {name=l70 lab=VSS}
C {lab_pin.sym} 2080 520 0 0 {name=l71 lab=QB2}
C {lab_pin.sym} 2120 520 0 0 {name=l72 lab=VSS}
T {MNO2: 0.84/0.15, Q driver pull-down, half the pull-up width} 2080 570 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 780 0 0 {name=MPD3 L=0.15 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 810 0 0 {name=l73 lab=QB3}
C {lab_pin.sym} 20 750 0 0 {name=l74 lab=VDD}
C {lab_pin.sym} -20 780 0 0 {name=l75 lab=DO[3]}
C {lab_pin.sym} 20 780 0 0 {name=l76 lab=VDD}
T {MPD3: 0.84/0.15, NAND pull-up; one DO input load for the sense amp} -20 830 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 420 780 0 0 {name=MPQ3 L=0.15 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 440 810 0 0 {name=l77 lab=QB3}
C {lab_pin.sym} 440 750 0 0 {name=l78 lab=VDD}
C {lab_pin.sym} 400 780 0 0 {name=l79 lab=QEN}
C {lab_pin.sym} 440 780 0 0 {name=l80 lab=VDD}
T {MPQ3: 0.84/0.15, NAND pull-up; holds QB high while QEN = 0} 400 830 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 840 780 0 0 {name=MND3 L=0.15 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 860 750 0 0 {name=l81 lab=QB3}
C {lab_pin.sym} 860 810 0 0 {name=l82 lab=X3}
C {lab_pin.sym} 820 780 0 0 {name=l83 lab=DO[3]}
C {lab_pin.sym} 860 780 0 0 {name=l84 lab=VSS}
T {MND3: 0.84/0.15, NAND top (DO): 2x so the stack matches the pull-up} 820 830 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1260 780 0 0 {name=MNQ3 L=0.15 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1280 750 0 0 {name=l85 lab=X3}
C {lab_pin.sym} 1280 810 0 0 {name=l86 lab=VSS}
C {lab_pin.sym} 1240 780 0 0 {name=l87 lab=QEN}
C {lab_pin.sym} 1280 780 0 0 {name=l88 lab=VSS}
T {MNQ3: 0.84/0.15, NAND bottom (QEN): off in sleep, so a floating DO draws nothing} 1240 830 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1680 780 0 0 {name=MPO3 L=0.3 W=1.68 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1700 810 0 0 {name=l89 lab=Q[3]}
C {lab_pin.sym} 1700 750 0 0 {name=l90 lab=VDD}
C {lab_pin.sym} 1660 780 0 0 {name=l91 lab=QB3}
C {lab_pin.sym} 1700 780 0 0 {name=l92 lab=VDD}
T {MPO3: 1.68/0.3, Q driver: 10 fF in about 150 ps at ss; L 0.3 because it sits off with VDD across it in sleep (0.2 uA/um at L 0.15, ff 125 C)} 1660 830 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 780 0 0 {name=MNO3 L=0.15 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 750 0 0 {name=l93 lab=Q[3]}
C {lab_pin.sym} 2120 810 0 0 {name=l94 lab=VSS}
C {lab_pin.sym} 2080 780 0 0 {name=l95 lab=QB3}
C {lab_pin.sym} 2120 780 0 0 {name=l96 lab=VSS}
T {MNO3: 0.84/0.15, Q driver pull-down, half the pull-up width} 2080 830 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1040 0 0 {name=MCWL0 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1010 0 0 {name=l97 lab=WL[0]}
C {lab_pin.sym} 20 1070 0 0 {name=l98 lab=VSS}
C {lab_pin.sym} -20 1040 0 0 {name=l99 lab=QEN_B}
C {lab_pin.sym} 20 1040 0 0 {name=l100 lab=VSS}
T {MCWL0: 0.42/0.15, clamp: holds a node whose driver is dead; minimum, fights nothing} -20 1090 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 420 1040 0 0 {name=MCWL1 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 440 1010 0 0 {name=l101 lab=WL[1]}
C {lab_pin.sym} 440 1070 0 0 {name=l102 lab=VSS}
C {lab_pin.sym} 400 1040 0 0 {name=l103 lab=QEN_B}
C {lab_pin.sym} 440 1040 0 0 {name=l104 lab=VSS}
T {MCWL1: 0.42/0.15, clamp: holds a node whose driver is dead; minimum, fights nothing} 400 1090 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 840 1040 0 0 {name=MCWL2 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 860 1010 0 0 {name=l105 lab=WL[2]}
C {lab_pin.sym} 860 1070 0 0 {name=l106 lab=VSS}
C {lab_pin.sym} 820 1040 0 0 {name=l107 lab=QEN_B}
C {lab_pin.sym} 860 1040 0 0 {name=l108 lab=VSS}
T {MCWL2: 0.42/0.15, clamp: holds a node whose driver is dead; minimum, fights nothing} 820 1090 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1260 1040 0 0 {name=MCWL3 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1280 1010 0 0 {name=l109 lab=WL[3]}
C {lab_pin.sym} 1280 1070 0 0 {name=l110 lab=VSS}
C {lab_pin.sym} 1240 1040 0 0 {name=l111 lab=QEN_B}
C {lab_pin.sym} 1280 1040 0 0 {name=l112 lab=VSS}
T {MCWL3: 0.42/0.15, clamp: holds a node whose driver is dead; minimum, fights nothing} 1240 1090 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1680 1040 0 0 {name=MCWL4 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1700 1010 0 0 {name=l113 lab=WL[4]}
C {lab_pin.sym} 1700 1070 0 0 {name=l114 lab=VSS}
C {lab_pin.sym} 1660 1040 0 0 {name=l115 lab=QEN_B}
C {lab_pin.sym} 1700 1040 0 0 {name=l116 lab=VSS}
T {MCWL4: 0.42/0.15, clamp: holds a node whose driver is dead; minimum, fights nothing} 1660 1090 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 1040 0 0 {name=MCWL5 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 1010 0 0 {name=l117 lab=WL[5]}
C {lab_pin.sym} 2120 1070 0 0 {name=l118 lab=VSS}
C {lab_pin.sym} 2080 1040 0 0 {name=l119 lab=QEN_B}
C {lab_pin.sym} 2120 1040 0 0 {name=l120 lab=VSS}
T {MCWL5: 0.42/0.15, clamp: holds a node whose driver is dead; minimum, fights nothing} 2080 1090 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1300 0 0 {name=MCWL6 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1270 0 0 {name=l121 lab=WL[6]}
C {lab_pin.sym} 20 1330 0 0 {name=l122 lab=VSS}
C {lab_pin.sym} -20 1300 0 0 {name=l123 lab=QEN_B}
C {lab_pin.sym} 20 1300 0 0 {name=l124 lab=VSS}
T {MCWL6: 0.42/0.15, clamp: holds a node whose driver is dead; minimum, fights nothing} -20 1350 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 420 1300 0 0 {name=MCWL7 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 440 1270 0 0 {name=l125 lab=WL[7]}
C {lab_pin.sym} 440 1330 0 0 {name=l126 lab=VSS}
C {lab_pin.sym} 400 1300 0 0 {name=l127 lab=QEN_B}
C {lab_pin.sym} 440 1300 0 0 {name=l128 lab=VSS}
T {MCWL7: 0.42/0.15, clamp: holds a node whose driver is dead; minimum, fights nothing} 400 1350 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 840 1300 0 0 {name=MCWL8 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 860 1270 0 0 {name=l129 lab=WL[8]}
C {lab_pin.sym} 860 1330 0 0 {name=l130 lab=VSS}
C {lab_pin.sym} 820 1300 0 0 {name=l131 lab=QEN_B}
C {lab_pin.sym} 860 1300 0 0 {name=l132 lab=VSS}
T {MCWL8: 0.42/0.15, clamp: holds a node whose driver is dead; minimum, fights nothing} 820 1350 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1260 1300 0 0 {name=MCWL9 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1280 1270 0 0 {name=l133 lab=WL[9]}
C {lab_pin.sym} 1280 1330 0 0 {name=l134 lab=VSS}
C {lab_pin.sym} 1240 1300 0 0 {name=l135 lab=QEN_B}
C {lab_pin.sym} 1280 1300 0 0 {name=l136 lab=VSS}
T {MCWL9: 0.42/0.15, clamp: holds a node whose driver is dead; minimum, fights nothing} 1240 1350 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1680 1300 0 0 {name=MCWL10 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1700 1270 0 0 {name=l137 lab=WL[10]}
C {lab_pin.sym} 1700 1330 0 0 {name=l138 lab=VSS}
C {lab_pin.sym} 1660 1300 0 0 {name=l139 lab=QEN_B}
C {lab_pin.sym} 1700 1300 0 0 {name=l140 lab=VSS}
T {MCWL10: 0.42/0.15, clamp: holds a node whose driver is dead; minimum, fights nothing} 1660 1350 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 1300 0 0 {name=MCWL11 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 1270 0 0 {name=l141 lab=WL[11]}
C {lab_pin.sym} 2120 1330 0 0 {name=l142 lab=VSS}
C {lab_pin.sym} 2080 1300 0 0 {name=l143 lab=QEN_B}
C {lab_pin.sym} 2120 1300 0 0 {name=l144 lab=VSS}
T {MCWL11: 0.42/0.15, clamp: holds a node whose driver is dead; minimum, fights nothing} 2080 1350 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1560 0 0 {name=MCWL12 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1530 0 0 {name=l145 lab=WL[12]}
C {lab_pin.sym} 20 1590 0 0 {name=l146 lab=VSS}
C {lab_pin.sym} -20 1560 0 0 {name=l147 lab=QEN_B}
C {lab_pin.sym} 20 1560 0 0 {name=l148 lab=VSS}
T {MCWL12: 0.42/0.15, clamp: holds a node whose driver is dead; minimum, fights nothing} -20 1610 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 420 1560 0 0 {name=MCWL13 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 440 1530 0 0 {name=l149 lab=WL[13]}
C {lab_pin.sym} 440 1590 0 0 {name=l150 lab=VSS}
C {lab_pin.sym} 400 1560 0 0 {name=l151 lab=QEN_B}
C {lab_pin.sym} 440 1560 0 0 {name=l152 lab=VSS}
T {MCWL13: 0.42/0.15, clamp: holds a node whose driver is dead; minimum, fights nothing} 400 1610 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 840 1560 0 0 {name=MCWL14 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 860 1530 0 0 {name=l153 lab=WL[14]}
C {lab_pin.sym} 860 1590 0 0 {name=l154 lab=VSS}
C {lab_pin.sym} 820 1560 0 0 {name=l155 lab=QEN_B}
C {lab_pin.sym} 860 1560 0 0 {name=l156 lab=VSS}
T {MCWL14: 0.42/0.15, clamp: holds a node whose driver is dead; minimum, fights nothing} 820 1610 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1260 1560 0 0 {name=MCWL15 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1280 1530 0 0 {name=l157 lab=WL[15]}
C {lab_pin.sym} 1280 1590 0 0 {name=l158 lab=VSS}
C {lab_pin.sym} 1240 1560 0 0 {name=l159 lab=QEN_B}
C {lab_pin.sym} 1280 1560 0 0 {name=l160 lab=VSS}
T {MCWL15: 0.42/0.15, clamp: holds a node whose driver is dead; minimum, fights nothing} 1240 1610 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1680 1560 0 0 {name=MCRWL L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1700 1530 0 0 {name=l161 lab=RWL}
C {lab_pin.sym} 1700 1590 0 0 {name=l162 lab=VSS}
C {lab_pin.sym} 1660 1560 0 0 {name=l163 lab=QEN_B}
C {lab_pin.sym} 1700 1560 0 0 {name=l164 lab=VSS}
T {MCRWL: 0.42/0.15, clamp: holds a node whose driver is dead; minimum, fights nothing} 1660 1610 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 1560 0 0 {name=MCPCH_B L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 1530 0 0 {name=l165 lab=PCH_B}
C {lab_pin.sym} 2120 1590 0 0 {name=l166 lab=VSS}
C {lab_pin.sym} 2080 1560 0 0 {name=l167 lab=QEN_B}
C {lab_pin.sym} 2120 1560 0 0 {name=l168 lab=VSS}
T {MCPCH_B: 0.42/0.15, clamp: holds a node whose driver is dead; minimum, fights nothing} 2080 1610 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1820 0 0 {name=MCCS0 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1790 0 0 {name=l169 lab=CS[0]}
C {lab_pin.sym} 20 1850 0 0 {name=l170 lab=VSS}
C {lab_pin.sym} -20 1820 0 0 {name=l171 lab=QEN_B}
C {lab_pin.sym} 20 1820 0 0 {name=l172 lab=VSS}
T {MCCS0: 0.42/0.15, clamp: holds a node whose driver is dead; minimum, fights nothing} -20 1870 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 420 1820 0 0 {name=MCCS1 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 440 1790 0 0 {name=l173 lab=CS[1]}
C {lab_pin.sym} 440 1850 0 0 {name=l174 lab=VSS}
C {lab_pin.sym} 400 1820 0 0 {name=l175 lab=QEN_B}
C {lab_pin.sym} 440 1820 0 0 {name=l176 lab=VSS}
T {MCCS1: 0.42/0.15, clamp: holds a node whose driver is dead; minimum, fights nothing} 400 1870 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 840 1820 0 0 {name=MCCS2 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 860 1790 0 0 {name=l177 lab=CS[2]}
C {lab_pin.sym} 860 1850 0 0 {name=l178 lab=VSS}
C {lab_pin.sym} 820 1820 0 0 {name=l179 lab=QEN_B}
C {lab_pin.sym} 860 1820 0 0 {name=l180 lab=VSS}
T {MCCS2: 0.42/0.15, clamp: holds a node whose driver is dead; minimum, fights nothing} 820 1870 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1260 1820 0 0 {name=MCCS3 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1280 1790 0 0 {name=l181 lab=CS[3]}
C {lab_pin.sym} 1280 1850 0 0 {name=l182 lab=VSS}
C {lab_pin.sym} 1240 1820 0 0 {name=l183 lab=QEN_B}
C {lab_pin.sym} 1280 1820 0 0 {name=l184 lab=VSS}
T {MCCS3: 0.42/0.15, clamp: holds a node whose driver is dead; minimum, fights nothing} 1240 1870 0 0 0.2 0.2 {}
T {iso: always-on output gating and sleep clamps (on VDD).} -900 -400 0 0 0.2 0.2 {}
T {Q[i] = DO[i] AND QEN: NAND2 with QEN at the bottom of the NMOS stack, so a floating DO (VDDP dead) draws no current,} -900 -375 0 0 0.2 0.2 {}
T {then an inverter into the Q load. NMOS clamps (gate QEN_B) hold WL, RWL, PCH_B and CS at VSS while QEN = 0.} -900 -350 0 0 0.2 0.2 {}
