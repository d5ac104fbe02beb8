v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {ctrl: registers and the self-timed access pulse, on the gated periphery supply VDDP} -600 -900 0 0 0.3 0.3 {}
T {Every gate is a cell of cells/ (inv, inv_drv, nand2, nand3, nor2, dffr) on VDDP with its n-wells on VDDP too (DR-16): while VDDP is off in sleep} -600 -860 0 0 0.16 0.16 {}
T {every node sits at 0 V. VDD is a port for the top's wiring only; nothing inside uses it. Sizes are WN/WP (L 0.15 unless given), with the reason beside.} -600 -840 0 0 0.16 0.16 {}
T {Signal flow, left to right: input buffers, the registers (clocked by CLK's rising edge, DR-1; reset to 0 while QEN = 0, DR-4, so every output} -600 -820 0 0 0.16 0.16 {}
T {rests low in sleep), then address and select decoding, then the self-timed word-line pulse and its outputs.} -600 -800 0 0 0.16 0.16 {}
T {WLEN = CLKD AND GO AND NOT TRIP; WEN = WLEN AND WE (DR-7); SAE = TRIP AND RD, RD = GO AND NOT WE (DR-3); RDEN = RD; PCH_B = WLEN OR RWL;} -600 -780 0 0 0.16 0.16 {}
T {CS[c] = GO AND (A[1:0] = c); RA[3:0] = A[5:2]; DI = D; RST_B = QEN (the sense amplifiers' DO reset). Net names differ from port names in more} -600 -760 0 0 0.16 0.16 {}
T {than case (ngspice folds case).} -600 -740 0 0 0.16 0.16 {}
C {ipin.sym} -560 -560 0 0 {name=p1 lab=CLK}
C {ipin.sym} -560 -530 0 0 {name=p2 lab=CE}
C {ipin.sym} -560 -500 0 0 {name=p3 lab=WE}
C {ipin.sym} -560 -470 0 0 {name=p4 lab=A[5:0]}
C {ipin.sym} -560 -440 0 0 {name=p5 lab=D[3:0]}
C {ipin.sym} -560 -410 0 0 {name=p6 lab=READY}
C {ipin.sym} -560 -380 0 0 {name=p7 lab=QEN}
C {ipin.sym} -560 -350 0 0 {name=p8 lab=RBL}
C {ipin.sym} -560 -320 0 0 {name=p9 lab=RWL}
C {iopin.sym} -560 -260 0 0 {name=p10 lab=VDDP}
C {iopin.sym} -560 -230 0 0 {name=p11 lab=VDD}
C {iopin.sym} -560 -200 0 0 {name=p12 lab=VSS}
C {opin.sym} 4100 -560 0 0 {name=p13 lab=RA[3:0]}
C {opin.sym} 4100 -530 0 0 {name=p14 lab=WLEN}
C {opin.sym} 4100 -500 0 0 {name=p15 lab=PCH_B}
C {opin.sym} 4100 -470 0 0 {name=p16 lab=SAE}
C {opin.sym} 4100 -440 0 0 {name=p17 lab=CS[3:0]}
C {opin.sym} 4100 -410 0 0 {name=p18 lab=RDEN}
C {opin.sym} 4100 -380 0 0 {name=p19 lab=WEN}
C {opin.sym} 4100 -350 0 0 {name=p20 lab=DI[3:0]}
C {opin.sym} 4100 -320 0 0 {name=p21 lab=RST_B}
T {Input buffers} -60 -120 0 0 0.22 0.22 {layer=4}
T {QEN buffered once for the 12 register resets and the sense amps' DO reset;} -60 -95 0 0 0.13 0.13 {}
T {CLK buffered for 12 registers' clock inverters; GO = CE AND READY.} -60 -80 0 0 0.13 0.13 {}
N 60 0 120 0 {lab=qen_b}
N 120 0 180 0 {lab=qen_b}
C {lab_pin.sym} 120 0 3 0 {name=l22 lab=qen_b}
C {inv.sym} 0 0 0 0 {name=xqenb WN=0.42 WP=0.84 LG=0.15}
C {lab_pin.sym} -60 0 0 0 {name=l23 lab=QEN}
C {lab_pin.sym} 0 -40 3 0 {name=l24 lab=VDDP}
C {lab_pin.sym} 0 40 1 0 {name=l25 lab=VSS}
C {inv.sym} 240 0 0 0 {name=xrstb WN=0.84 WP=1.68 LG=0.15}
C {lab_pin.sym} 300 0 0 1 {name=l26 lab=rstb}
C {lab_pin.sym} 240 -40 3 0 {name=l27 lab=VDDP}
C {lab_pin.sym} 240 40 1 0 {name=l28 lab=VSS}
T {xqenb: 0.42/0.84, reset buffer} -60 160 0 0 0.13 0.13 {}
T {xrstb: 0.84/1.68, drives 12 register resets} -60 177 0 0 0.13 0.13 {}
C {inv.sym} 240 130 0 0 {name=xrstbo WN=0.84 WP=1.68 LG=0.15}
C {lab_pin.sym} 180 130 0 0 {name=l29 lab=qen_b}
C {lab_pin.sym} 300 130 0 1 {name=l30 lab=RST_B}
C {lab_pin.sym} 240 90 3 0 {name=l31 lab=VDDP}
C {lab_pin.sym} 240 170 1 0 {name=l32 lab=VSS}
T {xrstbo: 0.84/1.68, sense amps' DO reset, 4 loads and wire} 180 195 0 0 0.13 0.13 {}
N 60 380 120 380 {lab=clk_b}
N 120 380 180 380 {lab=clk_b}
C {lab_pin.sym} 120 380 3 0 {name=l33 lab=clk_b}
C {inv.sym} 0 380 0 0 {name=xclkb WN=0.84 WP=1.68 LG=0.15}
C {lab_pin.sym} -60 380 0 0 {name=l34 lab=CLK}
C {lab_pin.sym} 0 340 3 0 {name=l35 lab=VDDP}
C {lab_pin.sym} 0 420 1 0 {name=l36 lab=VSS}
C {inv.sym} 240 380 0 0 {name=xclki WN=1.68 WP=3.36 LG=0.15}
C {lab_pin.sym} 300 380 0 1 {name=l37 lab=clki}
C {lab_pin.sym} 240 340 3 0 {name=l38 lab=VDDP}
C {lab_pin.sym} 240 420 1 0 {name=l39 lab=VSS}
T {xclkb: 0.84/1.68, clock buffer, first stage} -60 450 0 0 0.13 0.13 {}
T {xclki: 1.68/3.36, clock buffer into 12 registers' clock inverters} -60 467 0 0 0.13 0.13 {}
N 60 620 120 620 {lab=go_d_b}
N 120 620 180 620 {lab=go_d_b}
C {lab_pin.sym} 120 620 3 0 {name=l40 lab=go_d_b}
C {nand2.sym} 0 620 0 0 {name=xgob WN=0.84 WP=0.84}
C {lab_pin.sym} -60 600 0 0 {name=l41 lab=CE}
C {lab_pin.sym} -60 640 0 0 {name=l42 lab=READY}
C {lab_pin.sym} 0 580 3 0 {name=l43 lab=VDDP}
C {lab_pin.sym} 0 660 1 0 {name=l44 lab=VSS}
C {inv.sym} 240 620 0 0 {name=xgod WN=0.42 WP=0.84 LG=0.15}
C {lab_pin.sym} 300 620 0 1 {name=l45 lab=go_d}
C {lab_pin.sym} 240 580 3 0 {name=l46 lab=VDDP}
C {lab_pin.sym} 240 660 1 0 {name=l47 lab=VSS}
T {xgob: 0.84/0.84, access taken only while READY = 1} -60 690 0 0 0.13 0.13 {}
T {xgod: 0.42/0.84, GO register input} -60 707 0 0 0.13 0.13 {}
T {Registers (dffr), clock clki, reset rstb} 820 -120 0 0 0.22 0.22 {layer=4}
C {dffr.sym} 900 0 0 0 {name=xr0}
C {lab_pin.sym} 840 -30 0 0 {name=l48 lab=go_d}
C {lab_pin.sym} 840 0 0 0 {name=l49 lab=clki}
C {lab_pin.sym} 840 30 0 0 {name=l50 lab=rstb}
C {lab_pin.sym} 960 -30 0 1 {name=l51 lab=go}
C {lab_pin.sym} 900 -60 3 0 {name=l52 lab=VDDP}
C {lab_pin.sym} 900 60 1 0 {name=l53 lab=VSS}
T {xr0: register of go_d} 980 10 0 0 0.13 0.13 {}
C {dffr.sym} 900 170 0 0 {name=xr1}
C {lab_pin.sym} 840 140 0 0 {name=l54 lab=WE}
C {lab_pin.sym} 840 170 0 0 {name=l55 lab=clki}
C {lab_pin.sym} 840 200 0 0 {name=l56 lab=rstb}
C {lab_pin.sym} 960 140 0 1 {name=l57 lab=we_q}
C {lab_pin.sym} 900 110 3 0 {name=l58 lab=VDDP}
C {lab_pin.sym} 900 230 1 0 {name=l59 lab=VSS}
T {xr1: register of WE} 980 180 0 0 0.13 0.13 {}
C {dffr.sym} 900 340 0 0 {name=xr2}
C {lab_pin.sym} 840 310 0 0 {name=l60 lab=A[0]}
C {lab_pin.sym} 840 340 0 0 {name=l61 lab=clki}
C {lab_pin.sym} 840 370 0 0 {name=l62 lab=rstb}
C {lab_pin.sym} 960 310 0 1 {name=l63 lab=a0}
C {lab_pin.sym} 900 280 3 0 {name=l64 lab=VDDP}
C {lab_pin.sym} 900 400 1 0 {name=l65 lab=VSS}
T {xr2: register of A[0]} 980 350 0 0 0.13 0.13 {}
C {dffr.sym} 900 510 0 0 {name=xr3}
C {lab_pin.sym} 840 480 0 0 {name=l66 lab=A[1]}
C {lab_pin.sym} 840 510 0 0 {name=l67 lab=clki}
C {lab_pin.sym} 840 540 0 0 {name=l68 lab=rstb}
C {lab_pin.sym} 960 480 0 1 {name=l69 lab=a1}
C {lab_pin.sym} 900 450 3 0 {name=l70 lab=VDDP}
C {lab_pin.sym} 900 570 1 0 {name=l71 lab=VSS}
T {xr3: register of A[1]} 980 520 0 0 0.13 0.13 {}
C {dffr.sym} 900 680 0 0 {name=xr4}
C {lab_pin.sym} 840 650 0 0 {name=l72 lab=A[2]}
C {lab_pin.sym} 840 680 0 0 {name=l73 lab=clki}
C {lab_pin.sym} 840 710 0 0 {name=l74 lab=rstb}
C {lab_pin.sym} 960 650 0 1 {name=l75 lab=a2}
C {lab_pin.sym} 900 620 3 0 {name=l76 lab=VDDP}
C {lab_pin.sym} 900 740 1 0 {name=l77 lab=VSS}
T {xr4: register of A[2]} 980 690 0 0 0.13 0.13 {}
C {dffr.sym} 900 850 0 0 {name=xr5}
C {lab_pin.sym} 840 820 0 0 {name=l78 lab=A[3]}
C {lab_pin.sym} 840 850 0 0 {name=l79 lab=clki}
C {lab_pin.sym} 840 880 0 0 {name=l80 lab=rstb}
C {lab_pin.sym} 960 820 0 1 {name=l81 lab=a3}
C {lab_pin.sym} 900 790 3 0 {name=l82 lab=VDDP}
C {lab_pin.sym} 900 910 1 0 {name=l83 lab=VSS}
T {xr5: register of A[3]} 980 860 0 0 0.13 0.13 {}
C {dffr.sym} 900 1020 0 0 {name=xr6}
C {lab_pin.sym} 840 990 0 0 {name=l84 lab=A[4]}
C {lab_pin.sym} 840 1020 0 0 {name=l85 lab=clki}
C {lab_pin.sym} 840 1050 0 0 {name=l86 lab=rstb}
C {lab_pin.sym} 960 990 0 1 {name=l87 lab=a4}
C {lab_pin.sym} 900 960 3 0 {name=l88 lab=VDDP}
C {lab_pin.sym} 900 1080 1 0 {name=l89 lab=VSS}
T {xr6: register of A[4]} 980 1030 0 0 0.13 0.13 {}
C {dffr.sym} 900 1190 0 0 {name=xr7}
C {lab_pin.sym} 840 1160 0 0 {name=l90 lab=A[5]}
C {lab_pin.sym} 840 1190 0 0 {name=l91 lab=clki}
C {lab_pin.sym} 840 1220 0 0 {name=l92 lab=rstb}
C {lab_pin.sym} 960 1160 0 1 {name=l93 lab=a5}
C {lab_pin.sym} 900 1130 3 0 {name=l94 lab=VDDP}
C {lab_pin.sym} 900 1250 1 0 {name=l95 lab=VSS}
T {xr7: register of A[5]} 980 1200 0 0 0.13 0.13 {}
C {dffr.sym} 900 1360 0 0 {name=xr8}
C {lab_pin.sym} 840 1330 0 0 {name=l96 lab=D[0]}
C {lab_pin.sym} 840 1360 0 0 {name=l97 lab=clki}
C {lab_pin.sym} 840 1390 0 0 {name=l98 lab=rstb}
C {lab_pin.sym} 960 1330 0 1 {name=l99 lab=DI[0]}
C {lab_pin.sym} 900 1300 3 0 {name=l100 lab=VDDP}
C {lab_pin.sym} 900 1420 1 0 {name=l101 lab=VSS}
T {xr8: register of D[0]} 980 1370 0 0 0.13 0.13 {}
C {dffr.sym} 900 1530 0 0 {name=xr9}
C {lab_pin.sym} 840 1500 0 0 {name=l102 lab=D[1]}
C {lab_pin.sym} 840 1530 0 0 {name=l103 lab=clki}
C {lab_pin.sym} 840 1560 0 0 {name=l104 lab=rstb}
C {lab_pin.sym} 960 1500 0 1 {name=l105 lab=DI[1]}
C {lab_pin.sym} 900 1470 3 0 {name=l106 lab=VDDP}
C {lab_pin.sym} 900 1590 1 0 {name=l107 lab=VSS}
T {xr9: register of D[1]} 980 1540 0 0 0.13 0.13 {}
C {dffr.sym} 900 1700 0 0 {name=xr10}
C {lab_pin.sym} 840 1670 0 0 {name=l108 lab=D[2]}
C {lab_pin.sym} 840 1700 0 0 {name=l109 lab=clki}
C {lab_pin.sym} 840 1730 0 0 {name=l110 lab=rstb}
C {lab_pin.sym} 960 1670 0 1 {name=l111 lab=DI[2]}
C {lab_pin.sym} 900 1640 3 0 {name=l112 lab=VDDP}
C {lab_pin.sym} 900 1760 1 0 {name=l113 lab=VSS}
T {xr10: register of D[2]} 980 1710 0 0 0.13 0.13 {}
C {dffr.sym} 900 1870 0 0 {name=xr11}
C {lab_pin.sym} 840 1840 0 0 {name=l114 lab=D[3]}
C {lab_pin.sym} 840 1870 0 0 {name=l115 lab=clki}
C {lab_pin.sym} 840 1900 0 0 {name=l116 lab=rstb}
C {lab_pin.sym} 960 1840 0 1 {name=l117 lab=DI[3]}
C {lab_pin.sym} 900 1810 3 0 {name=l118 lab=VDDP}
C {lab_pin.sym} 900 1930 1 0 {name=l119 lab=VSS}
T {xr11: register of D[3]} 980 1880 0 0 0.13 0.13 {}
T {Row address, column selects, read select} 1440 -120 0 0 0.22 0.22 {layer=4}
T {RA[3:0] = A[5:2] to the row decoder's predecoders; CS[c] = GO AND (A[1:0] = c);} 1440 -95 0 0 0.13 0.13 {}
T {RDEN = RD = GO AND NOT WE (read mux on through a read, off on writes).} 1440 -80 0 0 0.13 0.13 {}
N 1560 0 1620 0 {lab=ra_b0}
N 1620 0 1680 0 {lab=ra_b0}
C {lab_pin.sym} 1620 0 3 0 {name=l120 lab=ra_b0}
C {inv.sym} 1500 0 0 0 {name=xrab0 WN=0.42 WP=0.84 LG=0.15}
C {lab_pin.sym} 1440 0 0 0 {name=l121 lab=a2}
C {lab_pin.sym} 1500 -40 3 0 {name=l122 lab=VDDP}
C {lab_pin.sym} 1500 40 1 0 {name=l123 lab=VSS}
C {inv.sym} 1740 0 0 0 {name=xra0 WN=0.84 WP=1.68 LG=0.15}
C {lab_pin.sym} 1800 0 0 1 {name=l124 lab=RA[0]}
C {lab_pin.sym} 1740 -40 3 0 {name=l125 lab=VDDP}
C {lab_pin.sym} 1740 40 1 0 {name=l126 lab=VSS}
N 1560 140 1620 140 {lab=ra_b1}
N 1620 140 1680 140 {lab=ra_b1}
C {lab_pin.sym} 1620 140 3 0 {name=l127 lab=ra_b1}
C {inv.sym} 1500 140 0 0 {name=xrab1 WN=0.42 WP=0.84 LG=0.15}
C {lab_pin.sym} 1440 140 0 0 {name=l128 lab=a3}
C {lab_pin.sym} 1500 100 3 0 {name=l129 lab=VDDP}
C {lab_pin.sym} 1500 180 1 0 {name=l130 lab=VSS}
C {inv.sym} 1740 140 0 0 {name=xra1 WN=0.84 WP=1.68 LG=0.15}
C {lab_pin.sym} 1800 140 0 1 {name=l131 lab=RA[1]}
C {lab_pin.sym} 1740 100 3 0 {name=l132 lab=VDDP}
C {lab_pin.sym} 1740 180 1 0 {name=l133 lab=VSS}
N 1560 280 1620 280 {lab=ra_b2}
N 1620 280 1680 280 {lab=ra_b2}
C {lab_pin.sym} 1620 280 3 0 {name=l134 lab=ra_b2}
C {inv.sym} 1500 280 0 0 {name=xrab2 WN=0.42 WP=0.84 LG=0.15}
C {lab_pin.sym} 1440 280 0 0 {name=l135 lab=a4}
C {lab_pin.sym} 1500 240 3 0 {name=l136 lab=VDDP}
C {lab_pin.sym} 1500 320 1 0 {name=l137 lab=VSS}
C {inv.sym} 1740 280 0 0 {name=xra2 WN=0.84 WP=1.68 LG=0.15}
C {lab_pin.sym} 1800 280 0 1 {name=l138 lab=RA[2]}
C {lab_pin.sym} 1740 240 3 0 {name=l139 lab=VDDP}
C {lab_pin.sym} 1740 320 1 0 {name=l140 lab=VSS}
N 1560 420 1620 420 {lab=ra_b3}
N 1620 420 1680 420 {lab=ra_b3}
C {lab_pin.sym} 1620 420 3 0 {name=l141 lab=ra_b3}
C {inv.sym} 1500 420 0 0 {name=xrab3 WN=0.42 WP=0.84 LG=0.15}
C {lab_pin.sym} 1440 420 0 0 {name=l142 lab=a5}
C {lab_pin.sym} 1500 380 3 0 {name=l143 lab=VDDP}
C {lab_pin.sym} 1500 460 1 0 {name=l144 lab=VSS}
C {inv.sym} 1740 420 0 0 {name=xra3 WN=0.84 WP=1.68 LG=0.15}
C {lab_pin.sym} 1800 420 0 1 {name=l145 lab=RA[3]}
C {lab_pin.sym} 1740 380 3 0 {name=l146 lab=VDDP}
C {lab_pin.sym} 1740 460 1 0 {name=l147 lab=VSS}
T {xrab0-3: 0.42/0.84, row address buffers; xra0-3: 0.84/1.68, each drives a predecoder's inputs} 1440 490 0 0 0.13 0.13 {}
C {inv.sym} 1500 700 0 0 {name=xa0b WN=0.42 WP=0.84 LG=0.15}
C {lab_pin.sym} 1440 700 0 0 {name=l148 lab=a0}
C {lab_pin.sym} 1560 700 0 1 {name=l149 lab=a0_b}
C {lab_pin.sym} 1500 660 3 0 {name=l150 lab=VDDP}
C {lab_pin.sym} 1500 740 1 0 {name=l151 lab=VSS}
T {xa0b: 0.42/0.84, column address inverse} 1440 745 0 0 0.13 0.13 {}
C {inv.sym} 1800 700 0 0 {name=xa1b WN=0.42 WP=0.84 LG=0.15}
C {lab_pin.sym} 1740 700 0 0 {name=l152 lab=a1}
C {lab_pin.sym} 1860 700 0 1 {name=l153 lab=a1_b}
C {lab_pin.sym} 1800 660 3 0 {name=l154 lab=VDDP}
C {lab_pin.sym} 1800 740 1 0 {name=l155 lab=VSS}
T {xa1b: 0.42/0.84, column address inverse} 1740 745 0 0 0.13 0.13 {}
N 1560 870 1620 870 {lab=cs_b0}
N 1620 870 1680 870 {lab=cs_b0}
C {lab_pin.sym} 1620 870 3 0 {name=l156 lab=cs_b0}
C {nand3.sym} 1500 870 0 0 {name=xcsb0 WN=1.26 WP=0.84}
C {lab_pin.sym} 1440 850 0 0 {name=l157 lab=go}
C {lab_pin.sym} 1440 870 0 0 {name=l158 lab=a1_b}
C {lab_pin.sym} 1440 890 0 0 {name=l159 lab=a0_b}
C {lab_pin.sym} 1500 830 3 0 {name=l160 lab=VDDP}
C {lab_pin.sym} 1500 910 1 0 {name=l161 lab=VSS}
C {inv.sym} 1740 870 0 0 {name=xcs0 WN=0.84 WP=1.68 LG=0.15}
C {lab_pin.sym} 1800 870 0 1 {name=l162 lab=CS[0]}
C {lab_pin.sym} 1740 830 3 0 {name=l163 lab=VDDP}
C {lab_pin.sym} 1740 910 1 0 {name=l164 lab=VSS}
N 1560 1010 1620 1010 {lab=cs_b1}
N 1620 1010 1680 1010 {lab=cs_b1}
C {lab_pin.sym} 1620 1010 3 0 {name=l165 lab=cs_b1}
C {nand3.sym} 1500 1010 0 0 {name=xcsb1 WN=1.26 WP=0.84}
C {lab_pin.sym} 1440 990 0 0 {name=l166 lab=go}
C {lab_pin.sym} 1440 1010 0 0 {name=l167 lab=a1_b}
C {lab_pin.sym} 1440 1030 0 0 {name=l168 lab=a0}
C {lab_pin.sym} 1500 970 3 0 {name=l169 lab=VDDP}
C {lab_pin.sym} 1500 1050 1 0 {name=l170 lab=VSS}
C {inv.sym} 1740 1010 0 0 {name=xcs1 WN=0.84 WP=1.68 LG=0.15}
C {lab_pin.sym} 1800 1010 0 1 {name=l171 lab=CS[1]}
C {lab_pin.sym} 1740 970 3 0 {name=l172 lab=VDDP}
C {lab_pin.sym} 1740 1050 1 0 {name=l173 lab=VSS}
N 1560 1150 1620 1150 {lab=cs_b2}
N 1620 1150 1680 1150 {lab=cs_b2}
C {lab_pin.sym} 1620 1150 3 0 {name=l174 lab=cs_b2}
C {nand3.sym} 1500 1150 0 0 {name=xcsb2 WN=1.26 WP=0.84}
C {lab_pin.sym} 1440 1130 0 0 {name=l175 lab=go}
C {lab_pin.sym} 1440 1150 0 0 {name=l176 lab=a1}
C {lab_pin.sym} 1440 1170 0 0 {name=l177 lab=a0_b}
C {lab_pin.sym} 1500 1110 3 0 {name=l178 lab=VDDP}
C {lab_pin.sym} 1500 1190 1 0 {name=l179 lab=VSS}
C {inv.sym} 1740 1150 0 0 {name=xcs2 WN=0.84 WP=1.68 LG=0.15}
C {lab_pin.sym} 1800 1150 0 1 {name=l180 lab=CS[2]}
C {lab_pin.sym} 1740 1110 3 0 {name=l181 lab=VDDP}
C {lab_pin.sym} 1740 1190 1 0 {name=l182 lab=VSS}
N 1560 1290 1620 1290 {lab=cs_b3}
N 1620 1290 1680 1290 {lab=cs_b3}
C {lab_pin.sym} 1620 1290 3 0 {name=l183 lab=cs_b3}
C {nand3.sym} 1500 1290 0 0 {name=xcsb3 WN=1.26 WP=0.84}
C {lab_pin.sym} 1440 1270 0 0 {name=l184 lab=go}
C {lab_pin.sym} 1440 1290 0 0 {name=l185 lab=a1}
C {lab_pin.sym} 1440 1310 0 0 {name=l186 lab=a0}
C {lab_pin.sym} 1500 1250 3 0 {name=l187 lab=VDDP}
C {lab_pin.sym} 1500 1330 1 0 {name=l188 lab=VSS}
C {inv.sym} 1740 1290 0 0 {name=xcs3 WN=0.84 WP=1.68 LG=0.15}
C {lab_pin.sym} 1800 1290 0 1 {name=l189 lab=CS[3]}
C {lab_pin.sym} 1740 1250 3 0 {name=l190 lab=VDDP}
C {lab_pin.sym} 1740 1330 1 0 {name=l191 lab=VSS}
T {xcsb0-3: 1.26/0.84, column c select (GO on top); xcs0-3: 0.84/1.68, 4 muxes' select gates and wire} 1440 1360 0 0 0.13 0.13 {}
C {inv.sym} 1500 1550 0 0 {name=xweb WN=0.42 WP=0.84 LG=0.15}
C {lab_pin.sym} 1440 1550 0 0 {name=l192 lab=we_q}
C {lab_pin.sym} 1560 1550 0 1 {name=l193 lab=we_b}
C {lab_pin.sym} 1500 1510 3 0 {name=l194 lab=VDDP}
C {lab_pin.sym} 1500 1590 1 0 {name=l195 lab=VSS}
T {xweb: 0.42/0.84, read select} 1440 1595 0 0 0.13 0.13 {}
N 1560 1700 1620 1700 {lab=rd_b}
N 1620 1700 1680 1700 {lab=rd_b}
C {lab_pin.sym} 1620 1700 3 0 {name=l196 lab=rd_b}
C {nand2.sym} 1500 1700 0 0 {name=xrdb WN=0.84 WP=0.84}
C {lab_pin.sym} 1440 1680 0 0 {name=l197 lab=go}
C {lab_pin.sym} 1440 1720 0 0 {name=l198 lab=we_b}
C {lab_pin.sym} 1500 1660 3 0 {name=l199 lab=VDDP}
C {lab_pin.sym} 1500 1740 1 0 {name=l200 lab=VSS}
C {inv.sym} 1740 1700 0 0 {name=xrden WN=0.84 WP=1.68 LG=0.15}
C {lab_pin.sym} 1800 1700 0 1 {name=l201 lab=RDEN}
C {lab_pin.sym} 1740 1660 3 0 {name=l202 lab=VDDP}
C {lab_pin.sym} 1740 1740 1 0 {name=l203 lab=VSS}
T {xrdb: 0.84/0.84, read cycle} 1440 1770 0 0 0.13 0.13 {}
T {xrden: 0.84/1.68, 4 muxes' read-select gates and wire} 1440 1787 0 0 0.13 0.13 {}
T {Self-timed word-line pulse and its outputs} 2440 -120 0 0 0.22 0.22 {layer=4}
T {CLKD: clki through six inverters, later than a register's clock-to-Q, so the decoder sees the new row before WLEN opens it.} 2440 -95 0 0 0.13 0.13 {}
T {TRIP: latch set by RBL falling (the replica column), cleared while CLKD is low. PCH_B: precharge off from the pulse's start until the far word line is low.} 2440 -80 0 0 0.13 0.13 {}
N 2560 0 2620 0 {lab=cd0}
N 2620 0 2680 0 {lab=cd0}
C {lab_pin.sym} 2620 0 3 0 {name=l204 lab=cd0}
C {inv.sym} 2500 0 0 0 {name=xcd0 WN=0.42 WP=0.84 LG=0.3}
C {lab_pin.sym} 2440 0 0 0 {name=l205 lab=clki}
C {lab_pin.sym} 2500 -40 3 0 {name=l206 lab=VDDP}
C {lab_pin.sym} 2500 40 1 0 {name=l207 lab=VSS}
N 2800 0 2860 0 {lab=cd1}
N 2860 0 2920 0 {lab=cd1}
C {lab_pin.sym} 2860 0 3 0 {name=l208 lab=cd1}
C {inv.sym} 2740 0 0 0 {name=xcd1 WN=0.42 WP=0.84 LG=0.3}
C {lab_pin.sym} 2740 -40 3 0 {name=l209 lab=VDDP}
C {lab_pin.sym} 2740 40 1 0 {name=l210 lab=VSS}
N 3040 0 3100 0 {lab=cd2}
N 3100 0 3160 0 {lab=cd2}
C {lab_pin.sym} 3100 0 3 0 {name=l211 lab=cd2}
C {inv.sym} 2980 0 0 0 {name=xcd2 WN=0.42 WP=0.84 LG=0.3}
C {lab_pin.sym} 2980 -40 3 0 {name=l212 lab=VDDP}
C {lab_pin.sym} 2980 40 1 0 {name=l213 lab=VSS}
N 3280 0 3340 0 {lab=cd3}
N 3340 0 3400 0 {lab=cd3}
C {lab_pin.sym} 3340 0 3 0 {name=l214 lab=cd3}
C {inv.sym} 3220 0 0 0 {name=xcd3 WN=0.42 WP=0.84 LG=0.3}
C {lab_pin.sym} 3220 -40 3 0 {name=l215 lab=VDDP}
C {lab_pin.sym} 3220 40 1 0 {name=l216 lab=VSS}
N 3520 0 3580 0 {lab=cd4}
N 3580 0 3640 0 {lab=cd4}
C {lab_pin.sym} 3580 0 3 0 {name=l217 lab=cd4}
C {inv.sym} 3460 0 0 0 {name=xcd4 WN=0.42 WP=0.84 LG=0.3}
C {lab_pin.sym} 3460 -40 3 0 {name=l218 lab=VDDP}
C {lab_pin.sym} 3460 40 1 0 {name=l219 lab=VSS}
C {inv.sym} 3700 0 0 0 {name=xcd5 WN=0.42 WP=0.84 LG=0.15}
C {lab_pin.sym} 3760 0 0 1 {name=l220 lab=clkd}
C {lab_pin.sym} 3700 -40 3 0 {name=l221 lab=VDDP}
C {lab_pin.sym} 3700 40 1 0 {name=l222 lab=VSS}
T {xcd0: 0.42/0.84 L 0.3, delay stage, L 0.3 for about 80 ps at tt} 2440 70 0 0 0.13 0.13 {}
T {xcd1: 0.42/0.84 L 0.3, delay stage, L 0.3 for about 80 ps at tt} 2440 87 0 0 0.13 0.13 {}
T {xcd2: 0.42/0.84 L 0.3, delay stage, L 0.3 for about 80 ps at tt} 2440 104 0 0 0.13 0.13 {}
T {xcd3: 0.42/0.84 L 0.3, delay stage, L 0.3 for about 80 ps at tt} 2440 121 0 0 0.13 0.13 {}
T {xcd4: 0.42/0.84 L 0.3, delay stage, L 0.3 for about 80 ps at tt} 2440 138 0 0 0.13 0.13 {}
T {xcd5: 0.42/0.84, delay output} 2440 155 0 0 0.13 0.13 {}
C {nand2.sym} 2500 260 0 0 {name=xtrip}
C {lab_pin.sym} 2440 240 0 0 {name=l223 lab=RBL}
C {lab_pin.sym} 2440 280 0 0 {name=l224 lab=trip_b}
C {lab_pin.sym} 2560 260 0 1 {name=l225 lab=trip}
C {lab_pin.sym} 2500 220 3 0 {name=l226 lab=VDDP}
C {lab_pin.sym} 2500 300 1 0 {name=l227 lab=VSS}
C {nand2.sym} 2800 260 0 0 {name=xtripb}
C {lab_pin.sym} 2740 240 0 0 {name=l228 lab=trip}
C {lab_pin.sym} 2740 280 0 0 {name=l229 lab=clkd}
C {lab_pin.sym} 2860 260 0 1 {name=l230 lab=trip_b}
C {lab_pin.sym} 2800 220 3 0 {name=l231 lab=VDDP}
C {lab_pin.sym} 2800 300 1 0 {name=l232 lab=VSS}
T {xtrip: 0.84/0.84, replica receiver and latch: sets when RBL falls through VDDP / 2} 2440 330 0 0 0.13 0.13 {}
T {xtripb: 0.84/0.84, latch, cleared while CLKD is low} 2440 347 0 0 0.13 0.13 {}
N 2560 450 2620 450 {lab=wlen_b}
N 2620 450 2680 450 {lab=wlen_b}
C {lab_pin.sym} 2620 450 3 0 {name=l233 lab=wlen_b}
C {nand3.sym} 2500 450 0 0 {name=xwlenb WN=1.26 WP=0.84}
C {lab_pin.sym} 2440 430 0 0 {name=l234 lab=clkd}
C {lab_pin.sym} 2440 450 0 0 {name=l235 lab=go}
C {lab_pin.sym} 2440 470 0 0 {name=l236 lab=trip_b}
C {lab_pin.sym} 2500 410 3 0 {name=l237 lab=VDDP}
C {lab_pin.sym} 2500 490 1 0 {name=l238 lab=VSS}
C {inv.sym} 2740 450 0 0 {name=xwlen WN=0.84 WP=1.68 LG=0.15}
C {lab_pin.sym} 2800 450 0 1 {name=l239 lab=WLEN}
C {lab_pin.sym} 2740 410 3 0 {name=l240 lab=VDDP}
C {lab_pin.sym} 2740 490 1 0 {name=l241 lab=VSS}
T {xwlenb: 1.26/0.84, pulse start at CLKD, end at TRIP} 2440 520 0 0 0.13 0.13 {}
T {xwlen: 0.84/1.68, drives the decoder's predecoder and PCH_B's gate} 2440 537 0 0 0.13 0.13 {}
N 2560 640 2620 640 {lab=wen_b}
N 2620 640 2680 640 {lab=wen_b}
C {lab_pin.sym} 2620 640 3 0 {name=l242 lab=wen_b}
C {nand2.sym} 2500 640 0 0 {name=xwenb WN=0.84 WP=0.84}
C {lab_pin.sym} 2440 620 0 0 {name=l243 lab=WLEN}
C {lab_pin.sym} 2440 660 0 0 {name=l244 lab=we_q}
C {lab_pin.sym} 2500 600 3 0 {name=l245 lab=VDDP}
C {lab_pin.sym} 2500 680 1 0 {name=l246 lab=VSS}
C {inv.sym} 2740 640 0 0 {name=xwen WN=0.84 WP=1.68 LG=0.15}
C {lab_pin.sym} 2800 640 0 1 {name=l247 lab=WEN}
C {lab_pin.sym} 2740 600 3 0 {name=l248 lab=VDDP}
C {lab_pin.sym} 2740 680 1 0 {name=l249 lab=VSS}
T {xwenb: 0.84/0.84, write only while WLEN is on (DR-7)} 2440 710 0 0 0.13 0.13 {}
T {xwen: 0.84/1.68, 4 muxes' write-select gates and wire} 2440 727 0 0 0.13 0.13 {}
N 2560 830 2620 830 {lab=sae_b}
N 2620 830 2680 830 {lab=sae_b}
C {lab_pin.sym} 2620 830 3 0 {name=l250 lab=sae_b}
C {nand3.sym} 2500 830 0 0 {name=xsaeb WN=1.26 WP=0.84}
C {lab_pin.sym} 2440 810 0 0 {name=l251 lab=trip}
C {lab_pin.sym} 2440 830 0 0 {name=l252 lab=clkd}
C {lab_pin.sym} 2440 850 0 0 {name=l253 lab=RDEN}
C {lab_pin.sym} 2500 790 3 0 {name=l254 lab=VDDP}
C {lab_pin.sym} 2500 870 1 0 {name=l255 lab=VSS}
N 2800 830 2860 830 {lab=sae_1}
N 2860 830 2920 830 {lab=sae_1}
C {lab_pin.sym} 2860 830 3 0 {name=l256 lab=sae_1}
C {inv.sym} 2740 830 0 0 {name=xsae1 WN=0.84 WP=1.68 LG=0.15}
C {lab_pin.sym} 2740 790 3 0 {name=l257 lab=VDDP}
C {lab_pin.sym} 2740 870 1 0 {name=l258 lab=VSS}
N 3040 830 3100 830 {lab=sae_2}
N 3100 830 3160 830 {lab=sae_2}
C {lab_pin.sym} 3100 830 3 0 {name=l259 lab=sae_2}
C {inv.sym} 2980 830 0 0 {name=xsae2 WN=1.68 WP=3.36 LG=0.15}
C {lab_pin.sym} 2980 790 3 0 {name=l260 lab=VDDP}
C {lab_pin.sym} 2980 870 1 0 {name=l261 lab=VSS}
C {inv_drv.sym} 3220 830 0 0 {name=xsae WN=3 WP=6}
C {lab_pin.sym} 3280 830 0 1 {name=l262 lab=SAE}
C {lab_pin.sym} 3220 790 3 0 {name=l263 lab=VDDP}
C {lab_pin.sym} 3220 870 1 0 {name=l264 lab=VSS}
T {xsaeb: 1.26/0.84, sense on reads only, after the replica trips (DR-3)} 2440 900 0 0 0.13 0.13 {}
T {xsae1: 0.84/1.68, SAE taper 1} 2440 917 0 0 0.13 0.13 {}
T {xsae2: 1.68/3.36, SAE taper 2} 2440 934 0 0 0.13 0.13 {}
T {xsae: 3/6, 4 sense amps (each 3.4 um of gate: five 0.42 um resets and its 0.84/0.42 footer-delay inverter) and wire: an edge near 100 ps, so that every amp's resets let go together} 2440 951 0 0 0.13 0.13 {}
N 2560 1080 2620 1080 {lab=pch}
N 2620 1080 2680 1080 {lab=pch}
C {lab_pin.sym} 2620 1080 3 0 {name=l265 lab=pch}
C {nor2.sym} 2500 1080 0 0 {name=xpch WN=0.42 WP=1.68}
C {lab_pin.sym} 2440 1060 0 0 {name=l266 lab=RWL}
C {lab_pin.sym} 2440 1100 0 0 {name=l267 lab=WLEN}
C {lab_pin.sym} 2500 1040 3 0 {name=l268 lab=VDDP}
C {lab_pin.sym} 2500 1120 1 0 {name=l269 lab=VSS}
N 2800 1080 2860 1080 {lab=pch_i}
N 2860 1080 2920 1080 {lab=pch_i}
C {lab_pin.sym} 2860 1080 3 0 {name=l270 lab=pch_i}
C {inv.sym} 2740 1080 0 0 {name=xpch1 WN=0.84 WP=1.68 LG=0.15}
C {lab_pin.sym} 2740 1040 3 0 {name=l271 lab=VDDP}
C {lab_pin.sym} 2740 1120 1 0 {name=l272 lab=VSS}
N 3040 1080 3100 1080 {lab=pch_ii}
N 3100 1080 3160 1080 {lab=pch_ii}
C {lab_pin.sym} 3100 1080 3 0 {name=l273 lab=pch_ii}
C {inv.sym} 2980 1080 0 0 {name=xpch2 WN=1.68 WP=3.36 LG=0.15}
C {lab_pin.sym} 2980 1040 3 0 {name=l274 lab=VDDP}
C {lab_pin.sym} 2980 1120 1 0 {name=l275 lab=VSS}
C {inv_drv.sym} 3220 1080 0 0 {name=xpchb WN=4 WP=8}
C {lab_pin.sym} 3280 1080 0 1 {name=l276 lab=PCH_B}
C {lab_pin.sym} 3220 1040 3 0 {name=l277 lab=VDDP}
C {lab_pin.sym} 3220 1120 1 0 {name=l278 lab=VSS}
T {xpch: 0.42/1.68, precharge on only when the pulse is over and the far word line is low (RWL's PMOS at the output)} 2440 1150 0 0 0.13 0.13 {}
T {xpch1: 0.84/1.68, pre-driver, taper 1} 2440 1167 0 0 0.13 0.13 {}
T {xpch2: 1.68/3.36, pre-driver, taper 2} 2440 1184 0 0 0.13 0.13 {}
T {xpchb: 4/8, drives 17 precharge cells and 4 sense-line precharges, about 200 fF, in about 150 ps} 2440 1201 0 0 0.13 0.13 {}
