v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {dffr: static master-slave D flip-flop, rising edge, asynchronous reset to Q = 0 while RST_B = 0} -300 -560 0 0 0.25 0.25 {}
T {Transmission gates and minimum devices (one load on each input); every PMOS n-well on VDDP like the sources, so every} -300 -520 0 0 0.17 0.17 {}
T {node sits at 0 V while VDDP is off in sleep (DR-16); NMOS bodies on VSS. Master: open (D to m) while CLK is low, its NAND} -300 -498 0 0 0.17 0.17 {}
T {forced high by RST_B = 0. Slave: open (mb to s) while CLK is high; its NOR gives Q = NOT s, forced low by reset.} -300 -476 0 0 0.17 0.17 {}
T {Each feedback inverter is long and narrow (0.42/0.3), so the input gate overrides it.} -300 -454 0 0 0.17 0.17 {}
C {ipin.sym} -300 -380 0 0 {name=p1 lab=D}
C {ipin.sym} -300 -350 0 0 {name=p2 lab=CLK}
C {ipin.sym} -300 -320 0 0 {name=p3 lab=RST_B}
C {opin.sym} -300 -290 0 0 {name=p4 lab=Q}
C {iopin.sym} -300 -260 0 0 {name=p5 lab=VDDP}
C {iopin.sym} -300 -230 0 0 {name=p6 lab=VSS}
T {clock and reset} 0 -200 0 0 0.2 0.2 {layer=4}
C {sky130_fd_pr/pfet_01v8.sym} 0 -120 0 0 {name=MP1 L=0.15 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -90 0 0 {name=l7 lab=ck_b}
C {lab_pin.sym} -20 -120 0 0 {name=l8 lab=CLK}
C {lab_pin.sym} 20 -150 0 0 {name=l9 lab=VDDP}
C {lab_pin.sym} 20 -120 0 1 {name=l10 lab=VDDP}
T {MP1: 0.84/0.15, local clock inverse ck_b, minimum inverter (PMOS 2x for equal edges)} -20 -75 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 30 0 0 {name=MN1 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 0 0 0 {name=l11 lab=ck_b}
C {lab_pin.sym} -20 30 0 0 {name=l12 lab=CLK}
C {lab_pin.sym} 20 60 0 0 {name=l13 lab=VSS}
C {lab_pin.sym} 20 30 0 1 {name=l14 lab=VSS}
T {MN1: 0.42/0.15, pull-down of MP1's inverter, minimum} -20 75 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 450 -120 0 0 {name=MP2 L=0.15 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 470 -90 0 0 {name=l15 lab=ck}
C {lab_pin.sym} 430 -120 0 0 {name=l16 lab=ck_b}
C {lab_pin.sym} 470 -150 0 0 {name=l17 lab=VDDP}
C {lab_pin.sym} 470 -120 0 1 {name=l18 lab=VDDP}
T {MP2: 0.84/0.15, local clock ck, minimum inverter} 430 -75 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 450 30 0 0 {name=MN2 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 470 0 0 0 {name=l19 lab=ck}
C {lab_pin.sym} 430 30 0 0 {name=l20 lab=ck_b}
C {lab_pin.sym} 470 60 0 0 {name=l21 lab=VSS}
C {lab_pin.sym} 470 30 0 1 {name=l22 lab=VSS}
T {MN2: 0.42/0.15, pull-down of MP2's inverter, minimum} 430 75 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 -120 0 0 {name=MP3 L=0.15 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 -90 0 0 {name=l23 lab=rst}
C {lab_pin.sym} 880 -120 0 0 {name=l24 lab=RST_B}
C {lab_pin.sym} 920 -150 0 0 {name=l25 lab=VDDP}
C {lab_pin.sym} 920 -120 0 1 {name=l26 lab=VDDP}
T {MP3: 0.84/0.15, reset inverse for the slave NOR, minimum inverter} 880 -75 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 30 0 0 {name=MN3 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 0 0 0 {name=l27 lab=rst}
C {lab_pin.sym} 880 30 0 0 {name=l28 lab=RST_B}
C {lab_pin.sym} 920 60 0 0 {name=l29 lab=VSS}
C {lab_pin.sym} 920 30 0 1 {name=l30 lab=VSS}
T {MN3: 0.42/0.15, pull-down of MP3's inverter, minimum} 880 75 0 0 0.15 0.15 {}
T {master latch (transparent while CLK is low)} 0 170 0 0 0.2 0.2 {layer=4}
C {sky130_fd_pr/nfet_01v8.sym} 0 250 0 0 {name=MT4n L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 220 0 0 {name=l31 lab=m}
C {lab_pin.sym} -20 250 0 0 {name=l32 lab=ck_b}
C {lab_pin.sym} 20 280 0 0 {name=l33 lab=D}
C {lab_pin.sym} 20 250 0 1 {name=l34 lab=VSS}
T {MT4n: 0.42/0.15, master input gate (D to m), open while CLK is low; minimum, stronger than the weak feedback} -20 295 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 400 0 0 {name=MT4p L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 430 0 0 {name=l35 lab=m}
C {lab_pin.sym} -20 400 0 0 {name=l36 lab=ck}
C {lab_pin.sym} 20 370 0 0 {name=l37 lab=D}
C {lab_pin.sym} 20 400 0 1 {name=l38 lab=VDDP}
T {MT4p: 0.42/0.15, PMOS half of MT4n's gate, minimum (passes the high level)} -20 445 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 450 250 0 0 {name=MP5_0 L=0.15 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 470 280 0 0 {name=l39 lab=mb}
C {lab_pin.sym} 430 250 0 0 {name=l40 lab=m}
C {lab_pin.sym} 470 220 0 0 {name=l41 lab=VDDP}
C {lab_pin.sym} 470 250 0 1 {name=l42 lab=VDDP}
T {MP5_0: 0.84/0.15, master NAND pull-up (m), as the minimum inverter's PMOS} 430 295 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 700 250 0 0 {name=MP5_1 L=0.15 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 280 0 0 {name=l43 lab=mb}
C {lab_pin.sym} 680 250 0 0 {name=l44 lab=RST_B}
C {lab_pin.sym} 720 220 0 0 {name=l45 lab=VDDP}
C {lab_pin.sym} 720 250 0 1 {name=l46 lab=VDDP}
T {MP5_1: 0.84/0.15, master NAND pull-up (RST_B): reset forces mb high} 680 295 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 450 400 0 0 {name=MN5_0 L=0.15 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 470 370 0 0 {name=l47 lab=mb}
C {lab_pin.sym} 430 400 0 0 {name=l48 lab=m}
C {lab_pin.sym} 470 430 0 0 {name=l49 lab=n5_0}
C {lab_pin.sym} 470 400 0 1 {name=l50 lab=VSS}
T {MN5_0: 0.84/0.15, master NAND, m at the output; two in series at twice 0.42} 430 445 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 400 0 0 {name=MN5_1 L=0.15 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 370 0 0 {name=l51 lab=n5_0}
C {lab_pin.sym} 680 400 0 0 {name=l52 lab=RST_B}
C {lab_pin.sym} 720 430 0 0 {name=l53 lab=VSS}
C {lab_pin.sym} 720 400 0 1 {name=l54 lab=VSS}
T {MN5_1: 0.84/0.15, master NAND, RST_B at VSS} 680 445 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1150 250 0 0 {name=MP6 L=0.3 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1170 280 0 0 {name=l55 lab=mf}
C {lab_pin.sym} 1130 250 0 0 {name=l56 lab=mb}
C {lab_pin.sym} 1170 220 0 0 {name=l57 lab=VDDP}
C {lab_pin.sym} 1170 250 0 1 {name=l58 lab=VDDP}
T {MP6: 0.42/0.3, weak master feedback inverter: long and narrow, so MT4 overrides it} 1130 295 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1150 400 0 0 {name=MN6 L=0.3 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1170 370 0 0 {name=l59 lab=mf}
C {lab_pin.sym} 1130 400 0 0 {name=l60 lab=mb}
C {lab_pin.sym} 1170 430 0 0 {name=l61 lab=VSS}
C {lab_pin.sym} 1170 400 0 1 {name=l62 lab=VSS}
T {MN6: 0.42/0.3, pull-down of MP6's inverter, weak as MP6} 1130 445 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 250 0 0 {name=MT7n L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 220 0 0 {name=l63 lab=m}
C {lab_pin.sym} 1580 250 0 0 {name=l64 lab=ck}
C {lab_pin.sym} 1620 280 0 0 {name=l65 lab=mf}
C {lab_pin.sym} 1620 250 0 1 {name=l66 lab=VSS}
T {MT7n: 0.42/0.15, master feedback gate (mf to m), closed while CLK is high; minimum} 1580 295 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 400 0 0 {name=MT7p L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 430 0 0 {name=l67 lab=m}
C {lab_pin.sym} 1580 400 0 0 {name=l68 lab=ck_b}
C {lab_pin.sym} 1620 370 0 0 {name=l69 lab=mf}
C {lab_pin.sym} 1620 400 0 1 {name=l70 lab=VDDP}
T {MT7p: 0.42/0.15, PMOS half of MT7n's gate, minimum (passes the high level)} 1580 445 0 0 0.15 0.15 {}
T {slave latch (transparent while CLK is high) and output} 0 620 0 0 0.2 0.2 {layer=4}
C {sky130_fd_pr/nfet_01v8.sym} 0 700 0 0 {name=MT8n L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 670 0 0 {name=l71 lab=s}
C {lab_pin.sym} -20 700 0 0 {name=l72 lab=ck}
C {lab_pin.sym} 20 730 0 0 {name=l73 lab=mb}
C {lab_pin.sym} 20 700 0 1 {name=l74 lab=VSS}
T {MT8n: 0.42/0.15, slave input gate (mb to s), open while CLK is high; minimum} -20 745 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 850 0 0 {name=MT8p L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 880 0 0 {name=l75 lab=s}
C {lab_pin.sym} -20 850 0 0 {name=l76 lab=ck_b}
C {lab_pin.sym} 20 820 0 0 {name=l77 lab=mb}
C {lab_pin.sym} 20 850 0 1 {name=l78 lab=VDDP}
T {MT8p: 0.42/0.15, PMOS half of MT8n's gate, minimum (passes the high level)} -20 895 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 450 700 0 0 {name=MP9_0 L=0.15 W=1.68 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 470 730 0 0 {name=l79 lab=p9_0}
C {lab_pin.sym} 430 700 0 0 {name=l80 lab=s}
C {lab_pin.sym} 470 670 0 0 {name=l81 lab=VDDP}
C {lab_pin.sym} 470 700 0 1 {name=l82 lab=VDDP}
T {MP9_0: 1.68/0.15, slave NOR pull-up (s) at VDDP; two in series at twice 0.84} 430 745 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 700 700 0 0 {name=MP9_1 L=0.15 W=1.68 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 730 0 0 {name=l83 lab=Q}
C {lab_pin.sym} 680 700 0 0 {name=l84 lab=rst}
C {lab_pin.sym} 720 670 0 0 {name=l85 lab=p9_0}
C {lab_pin.sym} 720 700 0 1 {name=l86 lab=VDDP}
T {MP9_1: 1.68/0.15, slave NOR pull-up (rst) at Q; reset opens it} 680 745 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 450 850 0 0 {name=MN9_0 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 470 820 0 0 {name=l87 lab=Q}
C {lab_pin.sym} 430 850 0 0 {name=l88 lab=s}
C {lab_pin.sym} 470 880 0 0 {name=l89 lab=VSS}
C {lab_pin.sym} 470 850 0 1 {name=l90 lab=VSS}
T {MN9_0: 0.42/0.15, slave NOR pull-down (s): Q = NOT s; minimum, in parallel} 430 895 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 850 0 0 {name=MN9_1 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 820 0 0 {name=l91 lab=Q}
C {lab_pin.sym} 680 850 0 0 {name=l92 lab=rst}
C {lab_pin.sym} 720 880 0 0 {name=l93 lab=VSS}
C {lab_pin.sym} 720 850 0 1 {name=l94 lab=VSS}
T {MN9_1: 0.42/0.15, slave NOR pull-down (rst): reset forces Q low} 680 895 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1150 700 0 0 {name=MP10 L=0.3 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1170 730 0 0 {name=l95 lab=sf}
C {lab_pin.sym} 1130 700 0 0 {name=l96 lab=Q}
C {lab_pin.sym} 1170 670 0 0 {name=l97 lab=VDDP}
C {lab_pin.sym} 1170 700 0 1 {name=l98 lab=VDDP}
T {MP10: 0.42/0.3, weak slave feedback inverter: long and narrow, so MT8 overrides it} 1130 745 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1150 850 0 0 {name=MN10 L=0.3 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1170 820 0 0 {name=l99 lab=sf}
C {lab_pin.sym} 1130 850 0 0 {name=l100 lab=Q}
C {lab_pin.sym} 1170 880 0 0 {name=l101 lab=VSS}
C {lab_pin.sym} 1170 850 0 1 {name=l102 lab=VSS}
T {MN10: 0.42/0.3, pull-down of MP10's inverter, weak as MP10} 1130 895 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 700 0 0 {name=MT11n L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 670 0 0 {name=l103 lab=s}
C {lab_pin.sym} 1580 700 0 0 {name=l104 lab=ck_b}
C {lab_pin.sym} 1620 730 0 0 {name=l105 lab=sf}
C {lab_pin.sym} 1620 700 0 1 {name=l106 lab=VSS}
T {MT11n: 0.42/0.15, slave feedback gate (sf to s), closed while CLK is low; minimum} 1580 745 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 850 0 0 {name=MT11p L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 880 0 0 {name=l107 lab=s}
C {lab_pin.sym} 1580 850 0 0 {name=l108 lab=ck}
C {lab_pin.sym} 1620 820 0 0 {name=l109 lab=sf}
C {lab_pin.sym} 1620 850 0 1 {name=l110 lab=VDDP}
T {MT11p: 0.42/0.15, PMOS half of MT11n's gate, minimum (passes the high level)} 1580 895 0 0 0.15 0.15 {}
