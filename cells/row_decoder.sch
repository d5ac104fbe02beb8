v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {row_decoder: static predecoded row decoder on the gated periphery supply VDDP} -500 -700 0 0 0.3 0.3 {}
T {No VDD port: every gate is a cell of cells/ (inv, nand2, nand3) with its n-wells on VDDP (DR-16). Sizes are WN/WP (L 0.15), with the reason beside.} -500 -660 0 0 0.16 0.16 {}
T {Signal flow, left to right: address inverters, the predecoders, then the word-line drivers. PA[i] = WLEN AND (RA[1:0] = i): NAND3 + inverter, WLEN on top} -500 -640 0 0 0.16 0.16 {}
T {of the stack (it arrives last). PB[j] = (RA[3:2] = j): NAND2 + inverter. WL[4j+i] = PA[i] AND PB[j]: NAND2 (PA on top) + inverter driver.} -500 -620 0 0 0.16 0.16 {}
T {Path WLEN -> WL: NAND3, inverter, NAND2, driver. RWL (dummy row): the same four stages with VDDP on the address inputs (always selected), the dummy PA} -500 -600 0 0 0.16 0.16 {}
T {line loaded like a real one (three more NAND2 inputs), and the driver into the same load as a WL, so RWL tracks the far WL (DR-2).} -500 -580 0 0 0.16 0.16 {}
T {Each WL load: 17 tiles x 2 pass gates (nfet 0.42/0.3) plus about 50 um of metal, about 55 fF.} -500 -560 0 0 0.16 0.16 {}
C {ipin.sym} -460 -460 0 0 {name=p1 lab=RA[3:0]}
C {ipin.sym} -460 -430 0 0 {name=p2 lab=WLEN}
C {iopin.sym} -460 -380 0 0 {name=p3 lab=VDDP}
C {iopin.sym} -460 -350 0 0 {name=p4 lab=VSS}
C {opin.sym} 2300 -460 0 0 {name=p5 lab=WL[15:0]}
C {opin.sym} 2300 -430 0 0 {name=p6 lab=RWL}
T {Address inverters} -60 -120 0 0 0.22 0.22 {layer=4}
C {inv.sym} 0 0 0 0 {name=xrab0 WN=0.42 WP=0.84 LG=0.15}
C {lab_pin.sym} -60 0 0 0 {name=l7 lab=RA[0]}
C {lab_pin.sym} 60 0 0 1 {name=l8 lab=RAB0}
C {lab_pin.sym} 0 -40 3 0 {name=l9 lab=VDDP}
C {lab_pin.sym} 0 40 1 0 {name=l10 lab=VSS}
C {inv.sym} 0 140 0 0 {name=xrab1 WN=0.42 WP=0.84 LG=0.15}
C {lab_pin.sym} -60 140 0 0 {name=l11 lab=RA[1]}
C {lab_pin.sym} 60 140 0 1 {name=l12 lab=RAB1}
C {lab_pin.sym} 0 100 3 0 {name=l13 lab=VDDP}
C {lab_pin.sym} 0 180 1 0 {name=l14 lab=VSS}
C {inv.sym} 0 280 0 0 {name=xrab2 WN=0.42 WP=0.84 LG=0.15}
C {lab_pin.sym} -60 280 0 0 {name=l15 lab=RA[2]}
C {lab_pin.sym} 60 280 0 1 {name=l16 lab=RAB2}
C {lab_pin.sym} 0 240 3 0 {name=l17 lab=VDDP}
C {lab_pin.sym} 0 320 1 0 {name=l18 lab=VSS}
C {inv.sym} 0 420 0 0 {name=xrab3 WN=0.42 WP=0.84 LG=0.15}
C {lab_pin.sym} -60 420 0 0 {name=l19 lab=RA[3]}
C {lab_pin.sym} 60 420 0 1 {name=l20 lab=RAB3}
C {lab_pin.sym} 0 380 3 0 {name=l21 lab=VDDP}
C {lab_pin.sym} 0 460 1 0 {name=l22 lab=VSS}
T {xrab0-3: 0.42/0.84, address inverters: two NAND inputs (about 4 fF);} -60 480 0 0 0.13 0.13 {}
T {RA settles before WLEN, so not timed} -60 497 0 0 0.13 0.13 {}
T {Predecoders} 440 -120 0 0 0.22 0.22 {layer=4}
N 560 0 620 0 {lab=PAB0}
N 620 0 680 0 {lab=PAB0}
C {lab_pin.sym} 620 0 3 0 {name=l23 lab=PAB0}
C {nand3.sym} 500 0 0 0 {name=xpan0 WN=1.26 WP=0.84}
C {lab_pin.sym} 440 -20 0 0 {name=l24 lab=WLEN}
C {lab_pin.sym} 440 0 0 0 {name=l25 lab=RAB1}
C {lab_pin.sym} 440 20 0 0 {name=l26 lab=RAB0}
C {lab_pin.sym} 500 -40 3 0 {name=l27 lab=VDDP}
C {lab_pin.sym} 500 40 1 0 {name=l28 lab=VSS}
C {inv.sym} 740 0 0 0 {name=xpa0 WN=1 WP=2 LG=0.15}
C {lab_pin.sym} 800 0 0 1 {name=l29 lab=PA[0]}
C {lab_pin.sym} 740 -40 3 0 {name=l30 lab=VDDP}
C {lab_pin.sym} 740 40 1 0 {name=l31 lab=VSS}
N 560 140 620 140 {lab=PAB1}
N 620 140 680 140 {lab=PAB1}
C {lab_pin.sym} 620 140 3 0 {name=l32 lab=PAB1}
C {nand3.sym} 500 140 0 0 {name=xpan1 WN=1.26 WP=0.84}
C {lab_pin.sym} 440 120 0 0 {name=l33 lab=WLEN}
C {lab_pin.sym} 440 140 0 0 {name=l34 lab=RAB1}
C {lab_pin.sym} 440 160 0 0 {name=l35 lab=RA[0]}
C {lab_pin.sym} 500 100 3 0 {name=l36 lab=VDDP}
C {lab_pin.sym} 500 180 1 0 {name=l37 lab=VSS}
C {inv.sym} 740 140 0 0 {name=xpa1 WN=1 WP=2 LG=0.15}
C {lab_pin.sym} 800 140 0 1 {name=l38 lab=PA[1]}
C {lab_pin.sym} 740 100 3 0 {name=l39 lab=VDDP}
C {lab_pin.sym} 740 180 1 0 {name=l40 lab=VSS}
N 560 280 620 280 {lab=PAB2}
N 620 280 680 280 {lab=PAB2}
C {lab_pin.sym} 620 280 3 0 {name=l41 lab=PAB2}
C {nand3.sym} 500 280 0 0 {name=xpan2 WN=1.26 WP=0.84}
C {lab_pin.sym} 440 260 0 0 {name=l42 lab=WLEN}
C {lab_pin.sym} 440 280 0 0 {name=l43 lab=RA[1]}
C {lab_pin.sym} 440 300 0 0 {name=l44 lab=RAB0}
C {lab_pin.sym} 500 240 3 0 {name=l45 lab=VDDP}
C {lab_pin.sym} 500 320 1 0 {name=l46 lab=VSS}
C {inv.sym} 740 280 0 0 {name=xpa2 WN=1 WP=2 LG=0.15}
C {lab_pin.sym} 800 280 0 1 {name=l47 lab=PA[2]}
C {lab_pin.sym} 740 240 3 0 {name=l48 lab=VDDP}
C {lab_pin.sym} 740 320 1 0 {name=l49 lab=VSS}
N 560 420 620 420 {lab=PAB3}
N 620 420 680 420 {lab=PAB3}
C {lab_pin.sym} 620 420 3 0 {name=l50 lab=PAB3}
C {nand3.sym} 500 420 0 0 {name=xpan3 WN=1.26 WP=0.84}
C {lab_pin.sym} 440 400 0 0 {name=l51 lab=WLEN}
C {lab_pin.sym} 440 420 0 0 {name=l52 lab=RA[1]}
C {lab_pin.sym} 440 440 0 0 {name=l53 lab=RA[0]}
C {lab_pin.sym} 500 380 3 0 {name=l54 lab=VDDP}
C {lab_pin.sym} 500 460 1 0 {name=l55 lab=VSS}
C {inv.sym} 740 420 0 0 {name=xpa3 WN=1 WP=2 LG=0.15}
C {lab_pin.sym} 800 420 0 1 {name=l56 lab=PA[3]}
C {lab_pin.sym} 740 380 3 0 {name=l57 lab=VDDP}
C {lab_pin.sym} 740 460 1 0 {name=l58 lab=VSS}
T {xpan0-3: 1.26/0.84, NAND3, WLEN on top (PAB back high as WLEN falls); 1.5x NMOS for three in series} 440 480 0 0 0.13 0.13 {}
T {xpa0-3: 1/2, predecode line driver: four NAND2 top inputs (about 12 um of gate) and wire, rise about} 440 497 0 0 0.13 0.13 {}
T {50 ps; its pull-down ends the WL pulse with WLEN} 440 514 0 0 0.13 0.13 {}
N 560 720 620 720 {lab=PBB0}
N 620 720 680 720 {lab=PBB0}
C {lab_pin.sym} 620 720 3 0 {name=l59 lab=PBB0}
C {nand2.sym} 500 720 0 0 {name=xpbn0 WN=0.84 WP=0.84}
C {lab_pin.sym} 440 700 0 0 {name=l60 lab=RAB3}
C {lab_pin.sym} 440 740 0 0 {name=l61 lab=RAB2}
C {lab_pin.sym} 500 680 3 0 {name=l62 lab=VDDP}
C {lab_pin.sym} 500 760 1 0 {name=l63 lab=VSS}
C {inv.sym} 740 720 0 0 {name=xpb0 WN=0.84 WP=1.68 LG=0.15}
C {lab_pin.sym} 800 720 0 1 {name=l64 lab=PB[0]}
C {lab_pin.sym} 740 680 3 0 {name=l65 lab=VDDP}
C {lab_pin.sym} 740 760 1 0 {name=l66 lab=VSS}
N 560 860 620 860 {lab=PBB1}
N 620 860 680 860 {lab=PBB1}
C {lab_pin.sym} 620 860 3 0 {name=l67 lab=PBB1}
C {nand2.sym} 500 860 0 0 {name=xpbn1 WN=0.84 WP=0.84}
C {lab_pin.sym} 440 840 0 0 {name=l68 lab=RAB3}
C {lab_pin.sym} 440 880 0 0 {name=l69 lab=RA[2]}
C {lab_pin.sym} 500 820 3 0 {name=l70 lab=VDDP}
C {lab_pin.sym} 500 900 1 0 {name=l71 lab=VSS}
C {inv.sym} 740 860 0 0 {name=xpb1 WN=0.84 WP=1.68 LG=0.15}
C {lab_pin.sym} 800 860 0 1 {name=l72 lab=PB[1]}
C {lab_pin.sym} 740 820 3 0 {name=l73 lab=VDDP}
C {lab_pin.sym} 740 900 1 0 {name=l74 lab=VSS}
N 560 1000 620 1000 {lab=PBB2}
N 620 1000 680 1000 {lab=PBB2}
C {lab_pin.sym} 620 1000 3 0 {name=l75 lab=PBB2}
C {nand2.sym} 500 1000 0 0 {name=xpbn2 WN=0.84 WP=0.84}
C {lab_pin.sym} 440 980 0 0 {name=l76 lab=RA[3]}
C {lab_pin.sym} 440 1020 0 0 {name=l77 lab=RAB2}
C {lab_pin.sym} 500 960 3 0 {name=l78 lab=VDDP}
C {lab_pin.sym} 500 1040 1 0 {name=l79 lab=VSS}
C {inv.sym} 740 1000 0 0 {name=xpb2 WN=0.84 WP=1.68 LG=0.15}
C {lab_pin.sym} 800 1000 0 1 {name=l80 lab=PB[2]}
C {lab_pin.sym} 740 960 3 0 {name=l81 lab=VDDP}
C {lab_pin.sym} 740 1040 1 0 {name=l82 lab=VSS}
N 560 1140 620 1140 {lab=PBB3}
N 620 1140 680 1140 {lab=PBB3}
C {lab_pin.sym} 620 1140 3 0 {name=l83 lab=PBB3}
C {nand2.sym} 500 1140 0 0 {name=xpbn3 WN=0.84 WP=0.84}
C {lab_pin.sym} 440 1120 0 0 {name=l84 lab=RA[3]}
C {lab_pin.sym} 440 1160 0 0 {name=l85 lab=RA[2]}
C {lab_pin.sym} 500 1100 3 0 {name=l86 lab=VDDP}
C {lab_pin.sym} 500 1180 1 0 {name=l87 lab=VSS}
C {inv.sym} 740 1140 0 0 {name=xpb3 WN=0.84 WP=1.68 LG=0.15}
C {lab_pin.sym} 800 1140 0 1 {name=l88 lab=PB[3]}
C {lab_pin.sym} 740 1100 3 0 {name=l89 lab=VDDP}
C {lab_pin.sym} 740 1180 1 0 {name=l90 lab=VSS}
T {xpbn0-3: 0.84/0.84, NAND2 of address bits 3 (top) and 2; not timed (RA settles first)} 440 1200 0 0 0.13 0.13 {}
T {xpb0-3: 0.84/1.68, predecode line driver: four NAND2 bottom inputs and wire} 440 1217 0 0 0.13 0.13 {}
T {Word-line drivers (16 rows, one vector instance each)} 1240 -120 0 0 0.22 0.22 {layer=4}
N 1360 100 1460 100 {lab=WLB[15:0]}
N 1460 100 1560 100 {lab=WLB[15:0]}
C {lab_pin.sym} 1460 100 3 0 {name=l91 lab=WLB[15:0]}
C {nand2.sym} 1300 100 0 0 {name=xwn[15:0] WN=1.68 WP=1.26}
C {lab_pin.sym} 1240 80 0 0 {name=l92 lab=PA[3:0],PA[3:0],PA[3:0],PA[3:0]}
C {lab_pin.sym} 1240 120 0 0 {name=l93 lab=PB[3],PB[3],PB[3],PB[3],PB[2],PB[2],PB[2],PB[2],PB[1],PB[1],PB[1],PB[1],PB[0],PB[0],PB[0],PB[0]}
C {lab_pin.sym} 1300 60 3 0 {name=l94 lab=VDDP}
C {lab_pin.sym} 1300 140 1 0 {name=l95 lab=VSS}
C {inv.sym} 1620 100 0 0 {name=xwd[15:0] WN=2 WP=4 LG=0.15}
C {lab_pin.sym} 1680 100 0 1 {name=l96 lab=WL[15:0]}
C {lab_pin.sym} 1620 60 3 0 {name=l97 lab=VDDP}
C {lab_pin.sym} 1620 140 1 0 {name=l98 lab=VSS}
T {xwn[15:0]: 1.68/1.26, WL NAND2, PA on top (arrives last): 1.68 x2 in series pulls the driver gate (about 10 fF) down in about 40 ps; PMOS 1.26 reset the driver as WLEN falls} 1240 170 0 0 0.13 0.13 {}
T {xwd[15:0]: 2/4, WL driver: PMOS 4 um into about 55 fF, rise about 150 ps at tt; NMOS 2 um ends the pulse (word-line reset sets the BL swing)} 1240 187 0 0 0.13 0.13 {}
T {Row 4j+i: A = PA[i], B = PB[j] (xwn[15] gets PA[3], PB[3]; xwn[0] gets PA[0], PB[0]).} 1240 220 0 0 0.13 0.13 {}
T {Dummy row: RWL tracks the far word line (DR-2)} 1240 400 0 0 0.22 0.22 {layer=4}
N 1360 500 1420 500 {lab=RPAB}
N 1420 500 1480 500 {lab=RPAB}
C {lab_pin.sym} 1420 500 3 0 {name=l99 lab=RPAB}
C {nand3.sym} 1300 500 0 0 {name=xrpn WN=1.26 WP=0.84}
C {lab_pin.sym} 1240 480 0 0 {name=l100 lab=WLEN}
C {lab_pin.sym} 1240 500 0 0 {name=l101 lab=VDDP}
C {lab_pin.sym} 1240 520 0 0 {name=l102 lab=VDDP}
C {lab_pin.sym} 1300 460 3 0 {name=l103 lab=VDDP}
C {lab_pin.sym} 1300 540 1 0 {name=l104 lab=VSS}
C {inv.sym} 1540 500 0 0 {name=xrp WN=1 WP=2 LG=0.15}
C {lab_pin.sym} 1600 500 0 1 {name=l105 lab=RPA}
C {lab_pin.sym} 1540 460 3 0 {name=l106 lab=VDDP}
C {lab_pin.sym} 1540 540 1 0 {name=l107 lab=VSS}
T {xrpn: 1.26/0.84, dummy NAND3 as xpan: WLEN on top, address inputs on VDDP (always selected; their PMOS off)} 1240 760 0 0 0.13 0.13 {}
T {xrp: 1/2, dummy predecode line driver, as xpa} 1240 777 0 0 0.13 0.13 {}
C {sky130_fd_pr/pfet_01v8.sym} 1860 440 0 0 {name=MPRL0 L=0.15 W=1.26 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1880 470 0 0 {name=l108 lab=VDDP}
C {lab_pin.sym} 1840 440 0 0 {name=l109 lab=RPA}
C {lab_pin.sym} 1880 410 0 0 {name=l110 lab=VDDP}
C {lab_pin.sym} 1880 440 0 1 {name=l111 lab=VDDP}
C {sky130_fd_pr/nfet_01v8.sym} 1860 590 0 0 {name=MNRL0 L=0.15 W=1.68 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1880 560 0 0 {name=l112 lab=VSS}
C {lab_pin.sym} 1840 590 0 0 {name=l113 lab=RPA}
C {lab_pin.sym} 1880 620 0 0 {name=l114 lab=VSS}
C {lab_pin.sym} 1880 590 0 1 {name=l115 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1980 440 0 0 {name=MPRL1 L=0.15 W=1.26 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2000 470 0 0 {name=l116 lab=VDDP}
C {lab_pin.sym} 1960 440 0 0 {name=l117 lab=RPA}
C {lab_pin.sym} 2000 410 0 0 {name=l118 lab=VDDP}
C {lab_pin.sym} 2000 440 0 1 {name=l119 lab=VDDP}
C {sky130_fd_pr/nfet_01v8.sym} 1980 590 0 0 {name=MNRL1 L=0.15 W=1.68 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2000 560 0 0 {name=l120 lab=VSS}
C {lab_pin.sym} 1960 590 0 0 {name=l121 lab=RPA}
C {lab_pin.sym} 2000 620 0 0 {name=l122 lab=VSS}
C {lab_pin.sym} 2000 590 0 1 {name=l123 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 2100 440 0 0 {name=MPRL2 L=0.15 W=1.26 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 470 0 0 {name=l124 lab=VDDP}
C {lab_pin.sym} 2080 440 0 0 {name=l125 lab=RPA}
C {lab_pin.sym} 2120 410 0 0 {name=l126 lab=VDDP}
C {lab_pin.sym} 2120 440 0 1 {name=l127 lab=VDDP}
C {sky130_fd_pr/nfet_01v8.sym} 2100 590 0 0 {name=MNRL2 L=0.15 W=1.68 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 560 0 0 {name=l128 lab=VSS}
C {lab_pin.sym} 2080 590 0 0 {name=l129 lab=RPA}
C {lab_pin.sym} 2120 620 0 0 {name=l130 lab=VSS}
C {lab_pin.sym} 2120 590 0 1 {name=l131 lab=VSS}
T {MPRL0-2: 1.26/0.15, load: gate of one more NAND2 pull-up each; MNRL0-2: 1.68/0.15, gate of one more NAND2 stack} 1800 650 0 0 0.13 0.13 {}
T {device each: RPA carries four NAND2 inputs like a PA line} 1800 667 0 0 0.13 0.13 {}
N 2320 500 2380 500 {lab=RWLB}
N 2380 500 2440 500 {lab=RWLB}
C {lab_pin.sym} 2380 500 3 0 {name=l132 lab=RWLB}
C {nand2.sym} 2260 500 0 0 {name=xrwn WN=1.68 WP=1.26}
C {lab_pin.sym} 2200 480 0 0 {name=l133 lab=RPA}
C {lab_pin.sym} 2200 520 0 0 {name=l134 lab=VDDP}
C {lab_pin.sym} 2260 460 3 0 {name=l135 lab=VDDP}
C {lab_pin.sym} 2260 540 1 0 {name=l136 lab=VSS}
C {inv.sym} 2500 500 0 0 {name=xrwd WN=2 WP=4 LG=0.15}
C {lab_pin.sym} 2560 500 0 1 {name=l137 lab=RWL}
C {lab_pin.sym} 2500 460 3 0 {name=l138 lab=VDDP}
C {lab_pin.sym} 2500 540 1 0 {name=l139 lab=VSS}
T {xrwn: 1.68/1.26, dummy WL NAND2 as xwn: RPA on top, B on VDDP (always selected)} 2200 800 0 0 0.13 0.13 {}
T {xrwd: 2/4, RWL driver, as the WL drivers: the same load, so RWL tracks the far WL} 2200 817 0 0 0.13 0.13 {}
