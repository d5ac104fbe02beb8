v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -1200 0 0 0 {name=p1 lab=EN[3:0]}
C {ipin.sym} -1200 40 0 0 {name=p2 lab=ENP}
C {ipin.sym} -1200 80 0 0 {name=p3 lab=QEN}
C {opin.sym} -1200 120 0 0 {name=p4 lab=EN_B[3:0]}
C {opin.sym} -1200 160 0 0 {name=p5 lab=ENP_B}
C {opin.sym} -1200 180 0 0 {name=p9 lab=ENPM_B}
C {opin.sym} -1200 200 0 0 {name=p6 lab=QEN_B}
C {iopin.sym} -1200 240 0 0 {name=p7 lab=VDD}
C {iopin.sym} -1200 280 0 0 {name=p8 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MP0 L=0.5 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 30 0 0 {name=l1 lab=EN_B[0]}
C {lab_pin.sym} 20 -30 0 0 {name=l2 lab=VDD}
C {lab_pin.sym} -20 0 0 0 {name=l3 lab=EN[0]}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=VDD}
T {MP0: 0.42/0.5, trickle line pull-up: opens finger 0 at sleep entry (6 to 12.5 ns), which needs no speed} -20 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 420 0 0 0 {name=MN0 L=1 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 440 -30 0 0 {name=l5 lab=EN_B[0]}
C {lab_pin.sym} 440 30 0 0 {name=l6 lab=VSS}
C {lab_pin.sym} 400 0 0 0 {name=l7 lab=EN[0]}
C {lab_pin.sym} 440 0 0 0 {name=l8 lab=VSS}
T {MN0: 0.42/1, trickle line, long L: closing edge >= 1 ns at every corner (2.9 ns at sf, the fastest)} 400 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 840 0 0 0 {name=MP1 L=0.15 W=6 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 860 30 0 0 {name=l9 lab=EN_B[1]}
C {lab_pin.sym} 860 -30 0 0 {name=l10 lab=VDD}
C {lab_pin.sym} 820 0 0 0 {name=l11 lab=EN[1]}
C {lab_pin.sym} 860 0 0 0 {name=l12 lab=VDD}
T {MP1: 6/0.15, finger line: opening edge <= 200 ps into 17 header fingers and the tiles' wire, about 60 fF (0.16 ns at sf, the slowest)} 820 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1260 0 0 0 {name=MN1 L=0.15 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1280 -30 0 0 {name=l13 lab=EN_B[1]}
C {lab_pin.sym} 1280 30 0 0 {name=l14 lab=VSS}
C {lab_pin.sym} 1240 0 0 0 {name=l15 lab=EN[1]}
C {lab_pin.sym} 1280 0 0 0 {name=l16 lab=VSS}
T {MN1: 2/0.15, finger line: closing edge <= 200 ps (0.15 ns at fs, the slowest); off in sleep, 0.2 nA/um at ff, 125 C} 1240 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 260 0 0 {name=MP2 L=0.15 W=6 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 290 0 0 {name=l17 lab=EN_B[2]}
C {lab_pin.sym} 20 230 0 0 {name=l18 lab=VDD}
C {lab_pin.sym} -20 260 0 0 {name=l19 lab=EN[2]}
C {lab_pin.sym} 20 260 0 0 {name=l20 lab=VDD}
T {MP2: 6/0.15, finger line: opening edge <= 200 ps into 17 header fingers and the tiles' wire, about 60 fF (0.16 ns at sf, the slowest)} -20 310 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 420 260 0 0 {name=MN2 L=0.15 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 440 230 0 0 {name=l21 lab=EN_B[2]}
C {lab_pin.sym} 440 290 0 0 {name=l22 lab=VSS}
C {lab_pin.sym} 400 260 0 0 {name=l23 lab=EN[2]}
C {lab_pin.sym} 440 260 0 0 {name=l24 lab=VSS}
T {MN2: 2/0.15, finger line: closing edge <= 200 ps (0.15 ns at fs, the slowest); off in sleep, 0.2 nA/um at ff, 125 C} 400 310 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 840 260 0 0 {name=MP3 L=0.15 W=6 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 860 290 0 0 {name=l25 lab=EN_B[3]}
C {lab_pin.sym} 860 230 0 0 {name=l26 lab=VDD}
C {lab_pin.sym} 820 260 0 0 {name=l27 lab=EN[3]}
C {lab_pin.sym} 860 260 0 0 {name=l28 lab=VDD}
T {MP3: 6/0.15, finger line: opening edge <= 200 ps into 17 header fingers and the tiles' wire, about 60 fF (0.16 ns at sf, the slowest)} 820 310 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1260 260 0 0 {name=MN3 L=0.15 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1280 230 0 0 {name=l29 lab=EN_B[3]}
C {lab_pin.sym} 1280 290 0 0 {name=l30 lab=VSS}
C {lab_pin.sym} 1240 260 0 0 {name=l31 lab=EN[3]}
C {lab_pin.sym} 1280 260 0 0 {name=l32 lab=VSS}
T {MN3: 2/0.15, finger line: closing edge <= 200 ps (0.15 ns at fs, the slowest); off in sleep, 0.2 nA/um at ff, 125 C} 1240 310 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 520 0 0 {name=MPP L=0.3 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 550 0 0 {name=l33 lab=ENP_B}
C {lab_pin.sym} 20 490 0 0 {name=l34 lab=VDD}
C {lab_pin.sym} -20 520 0 0 {name=l35 lab=ENP}
C {lab_pin.sym} 20 520 0 0 {name=l36 lab=VDD}
T {MPP: 0.42/0.3, periphery trickle line: opens per_hdr's trickle device at sleep entry (2.5 to 5 ns)} -20 570 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 420 520 0 0 {name=MNP L=1 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 440 490 0 0 {name=l37 lab=ENP_B}
C {lab_pin.sym} 440 550 0 0 {name=l38 lab=VSS}
C {lab_pin.sym} 400 520 0 0 {name=l39 lab=ENP}
C {lab_pin.sym} 440 520 0 0 {name=l40 lab=VSS}
T {MNP: 0.42/1, periphery trickle line, long L: closes per_hdr's trickle device with an edge >= 1 ns (1.45 ns at sf; L 0.5 gave 0.86 ns there)} 400 570 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 840 520 0 0 {name=MPQ L=0.15 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 860 550 0 0 {name=l41 lab=QEN_B}
C {lab_pin.sym} 860 490 0 0 {name=l42 lab=VDD}
C {lab_pin.sym} 820 520 0 0 {name=l43 lab=QEN}
C {lab_pin.sym} 860 520 0 0 {name=l44 lab=VDD}
T {MPQ: 0.84/0.15, clamp gates: 22 minimum NMOS gates and wire} 820 570 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1260 520 0 0 {name=MNQ L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1280 490 0 0 {name=l45 lab=QEN_B}
C {lab_pin.sym} 1280 550 0 0 {name=l46 lab=VSS}
C {lab_pin.sym} 1240 520 0 0 {name=l47 lab=QEN}
C {lab_pin.sym} 1280 520 0 0 {name=l48 lab=VSS}
T {MNQ: 0.42/0.15, clamp gates: minimum pull-down} 1240 570 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 780 0 0 {name=MP4 L=0.25 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 810 0 0 {name=l49 lab=ENPM}
C {lab_pin.sym} 20 750 0 0 {name=l50 lab=VDD}
C {lab_pin.sym} -20 780 0 0 {name=l51 lab=EN_B[1]}
C {lab_pin.sym} 20 780 0 0 {name=l52 lab=VDD}
T {MP4: 1/0.25, main periphery header line, first stage: L 0.25 because it sits off with VDD across it in sleep (0.03 nA/um at ff, 125 C, against 220 nA/um at L 0.15)} -20 830 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 420 780 0 0 {name=MN4 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 440 750 0 0 {name=l53 lab=ENPM}
C {lab_pin.sym} 440 810 0 0 {name=l54 lab=VSS}
C {lab_pin.sym} 400 780 0 0 {name=l55 lab=EN_B[1]}
C {lab_pin.sym} 440 780 0 0 {name=l56 lab=VSS}
T {MN4: 0.42/0.15, first stage pull-down} 400 830 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 840 780 0 0 {name=MP5 L=0.15 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 860 810 0 0 {name=l57 lab=ENPM_B}
C {lab_pin.sym} 860 750 0 0 {name=l58 lab=VDD}
C {lab_pin.sym} 820 780 0 0 {name=l59 lab=ENPM}
C {lab_pin.sym} 860 780 0 0 {name=l60 lab=VDD}
T {MP5: 2/0.15, opens the main periphery header (240/0.3, about 0.63 pF of gate) at sleep entry in 2 to 3 ns} 820 830 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1260 780 0 0 {name=MN5 L=0.3 W=1.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1280 750 0 0 {name=l61 lab=ENPM_B}
C {lab_pin.sym} 1280 810 0 0 {name=l62 lab=VSS}
C {lab_pin.sym} 1240 780 0 0 {name=l63 lab=ENPM}
C {lab_pin.sym} 1280 780 0 0 {name=l64 lab=VSS}
T {MN5: 1.5/0.3, closes the main periphery header over 1.25 to 2.9 ns: its gate takes about 1 pC from the supply, and a 150 ps edge made that a spike (soft wake 40 to 50 % of fast wake). VDDP is still up long before READY} 1240 830 0 0 0.2 0.2 {}
T {hdr_drv: always-on inverting drivers (on VDD) for the header finger lines, per_hdr and the clamps.} -900 -400 0 0 0.2 0.2 {}
T {EN_B[0] (trickle finger) and ENP_B (periphery trickle device) are weak long-L inverters, so that the headers close with} -900 -375 0 0 0.2 0.2 {}
T {edges >= 1 ns (soft-wake inrush, DR-11); EN_B[1..3] are sized for edges <= 200 ps into 17 header gates and wire.} -900 -350 0 0 0.2 0.2 {}
T {ENPM_B, the main periphery header's own line, follows EN_B[1] through two stages and closes that 240 um gate over 1 to 3 ns (DR-26).} -900 -325 0 0 0.2 0.2 {}
