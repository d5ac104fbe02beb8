v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {suksleep: 64 words x 4 bits, 6T SRAM macro on SKY130 (16 rows x 16 columns, 4:1 column mux)} -900 -1500 0 0 0.4 0.4 {}
T {Top row: the always-on blocks on VDD (the soft-wake sequencer, header drivers, periphery header, sleep pull-downs); middle row: the access path from the} -900 -1440 0 0 0.2 0.2 {}
T {registers and the self-timed pulse (ctrl) through the row decoder to the array of 16 column tiles and the replica column at the far end of the word lines;} -900 -1416 0 0 0.2 0.2 {}
T {bottom row: the read and write path, column mux and write driver, sense amplifiers, then the output isolation gates to Q. Connections are by net name.} -900 -1392 0 0 0.2 0.2 {}
T {The gated periphery (ctrl, row_decoder, colmux_wd, sense_amp) runs on VDDP behind per_hdr; each column's cells on its own VVDD behind its header (in col_tile).} -900 -1368 0 0 0.2 0.2 {}
C {iopin.sym} -900 -1200 0 0 {name=p1 lab=VDD}
C {iopin.sym} -900 -1170 0 0 {name=p2 lab=VSS}
C {ipin.sym} -900 -1140 0 0 {name=p3 lab=CLK}
C {ipin.sym} -900 -1110 0 0 {name=p4 lab=CE}
C {ipin.sym} -900 -1080 0 0 {name=p5 lab=WE}
C {ipin.sym} -900 -1050 0 0 {name=p6 lab=A[5:0]}
C {ipin.sym} -900 -1020 0 0 {name=p7 lab=D[3:0]}
C {ipin.sym} -900 -990 0 0 {name=p8 lab=SLEEP}
C {ipin.sym} -900 -960 0 0 {name=p9 lab=FAST}
C {ipin.sym} -900 -930 0 0 {name=p10 lab=RST_N}
C {opin.sym} -900 -900 0 0 {name=p11 lab=Q[3:0]}
C {opin.sym} -900 -870 0 0 {name=p12 lab=READY}
C {wake_seq.sym} 0 -700 0 0 {name=xwake}
C {lab_pin.sym} -60 -780 0 0 {name=l13 lab=CLK}
C {lab_pin.sym} -60 -760 0 0 {name=l14 lab=RST_N}
C {lab_pin.sym} -60 -740 0 0 {name=l15 lab=SLEEP}
C {lab_pin.sym} -60 -720 0 0 {name=l16 lab=FAST}
C {lab_pin.sym} 60 -780 0 1 {name=l17 lab=EN[3:0]}
C {lab_pin.sym} 60 -760 0 1 {name=l18 lab=ENP}
C {lab_pin.sym} 60 -740 0 1 {name=l19 lab=READY}
C {lab_pin.sym} 60 -720 0 1 {name=l20 lab=QEN}
C {lab_pin.sym} 0 -800 3 0 {name=l21 lab=VDD}
C {lab_pin.sym} 0 -580 1 0 {name=l22 lab=VSS}
T {Soft-wake sequencer (VDD)} -60 -1000 0 0 0.2 0.2 {layer=4}
T {rtl/wake_seq.sv synthesised to kit cells:} -60 -975 0 0 0.14 0.14 {}
T {the headers' enables at once (FAST = 1)} -60 -958 0 0 0.14 0.14 {}
T {or in stages; READY, QEN} -60 -941 0 0 0.14 0.14 {}
C {hdr_drv.sym} 700 -700 0 0 {name=xhdrdrv}
C {lab_pin.sym} 640 -800 0 0 {name=l23 lab=EN[3:0]}
C {lab_pin.sym} 640 -780 0 0 {name=l24 lab=ENP}
C {lab_pin.sym} 640 -760 0 0 {name=l25 lab=QEN}
C {lab_pin.sym} 640 -740 0 0 {name=l26 lab=EN_B[3:0]}
C {lab_pin.sym} 640 -720 0 0 {name=l27 lab=ENP_B}
C {lab_pin.sym} 640 -700 0 0 {name=l28a lab=ENPM_B}
C {lab_pin.sym} 640 -680 0 0 {name=l28 lab=QEN_B}
C {lab_pin.sym} 640 -660 0 0 {name=l29 lab=VDD}
C {lab_pin.sym} 640 -640 0 0 {name=l30 lab=VSS}
T {Header drivers (VDD)} 640 -1000 0 0 0.2 0.2 {layer=4}
T {EN_B[3:0] to the 17 column headers,} 640 -975 0 0 0.14 0.14 {}
T {ENP_B, ENPM_B to the periphery header} 640 -958 0 0 0.14 0.14 {}
C {per_hdr.sym} 1400 -700 0 0 {name=xphdr}
C {lab_pin.sym} 1340 -800 0 0 {name=l31 lab=VDD}
C {lab_pin.sym} 1340 -780 0 0 {name=l32 lab=VDDP}
C {lab_pin.sym} 1340 -760 0 0 {name=l33 lab=ENP_B}
C {lab_pin.sym} 1340 -740 0 0 {name=l34 lab=ENPM_B}
T {Periphery header (VDD to VDDP)} 1340 -1000 0 0 0.2 0.2 {layer=4}
T {trickle device on ENP_B, then the main} 1340 -975 0 0 0.14 0.14 {}
T {header on ENPM_B, with EN_B[1] (DR-11, DR-26)} 1340 -958 0 0 0.14 0.14 {}
C {iso.sym} 2800 850 0 0 {name=xiso}
C {lab_pin.sym} 2740 750 0 0 {name=l35 lab=QEN}
C {lab_pin.sym} 2740 770 0 0 {name=l36 lab=QEN_B}
C {lab_pin.sym} 2740 790 0 0 {name=l37 lab=DO[3:0]}
C {lab_pin.sym} 2740 810 0 0 {name=l38 lab=Q[3:0]}
C {lab_pin.sym} 2740 830 0 0 {name=l39 lab=WL[15:0]}
C {lab_pin.sym} 2740 850 0 0 {name=l40 lab=RWL}
C {lab_pin.sym} 2740 870 0 0 {name=l41 lab=PCH_B}
C {lab_pin.sym} 2740 890 0 0 {name=l42 lab=CS[3:0]}
C {lab_pin.sym} 2740 910 0 0 {name=l43 lab=VDD}
C {lab_pin.sym} 2740 930 0 0 {name=l44 lab=VSS}
T {Isolation and clamps (VDD)} 2740 550 0 0 0.2 0.2 {layer=4}
T {Q = DO AND QEN; WL, RWL, CS low and} 2740 575 0 0 0.14 0.14 {}
T {PCH_B held while VDDP is off} 2740 592 0 0 0.14 0.14 {}
C {ctrl.sym} 0 150 0 0 {name=xctrl}
C {lab_pin.sym} -60 -60 0 0 {name=l45 lab=CLK}
C {lab_pin.sym} -60 -40 0 0 {name=l46 lab=CE}
C {lab_pin.sym} -60 -20 0 0 {name=l47 lab=WE}
C {lab_pin.sym} -60 0 0 0 {name=l48 lab=A[5:0]}
C {lab_pin.sym} -60 20 0 0 {name=l49 lab=D[3:0]}
C {lab_pin.sym} -60 40 0 0 {name=l50 lab=READY}
C {lab_pin.sym} -60 60 0 0 {name=l51 lab=QEN}
C {lab_pin.sym} -60 80 0 0 {name=l52 lab=RBL}
C {lab_pin.sym} -60 100 0 0 {name=l53 lab=RWL}
C {lab_pin.sym} -60 120 0 0 {name=l54 lab=RA[3:0]}
C {lab_pin.sym} -60 140 0 0 {name=l55 lab=WLEN}
C {lab_pin.sym} -60 160 0 0 {name=l56 lab=PCH_B}
C {lab_pin.sym} -60 180 0 0 {name=l57 lab=SAE}
C {lab_pin.sym} -60 200 0 0 {name=l58 lab=CS[3:0]}
C {lab_pin.sym} -60 220 0 0 {name=l59 lab=RDEN}
C {lab_pin.sym} -60 240 0 0 {name=l60 lab=WEN}
C {lab_pin.sym} -60 260 0 0 {name=l61 lab=DI[3:0]}
C {lab_pin.sym} -60 280 0 0 {name=l62 lab=RST_B}
C {lab_pin.sym} -60 300 0 0 {name=l63 lab=VDDP}
C {lab_pin.sym} -60 320 0 0 {name=l64 lab=VDD}
C {lab_pin.sym} -60 340 0 0 {name=l65 lab=VSS}
T {Control (VDDP)} -60 -150 0 0 0.2 0.2 {layer=4}
T {registers, the self-timed word-line} -60 -125 0 0 0.14 0.14 {}
T {pulse (ended by the replica's RBL),} -60 -108 0 0 0.14 0.14 {}
T {sense enable, precharge, column selects} -60 -91 0 0 0.14 0.14 {}
C {row_decoder.sym} 700 150 0 0 {name=xdec}
C {lab_pin.sym} 640 50 0 0 {name=l66 lab=RA[3:0]}
C {lab_pin.sym} 640 70 0 0 {name=l67 lab=WLEN}
C {lab_pin.sym} 640 90 0 0 {name=l68 lab=WL[15:0]}
C {lab_pin.sym} 640 110 0 0 {name=l69 lab=RWL}
C {lab_pin.sym} 640 130 0 0 {name=l70 lab=VDDP}
C {lab_pin.sym} 640 150 0 0 {name=l71 lab=VSS}
T {Row decoder (VDDP)} 640 -150 0 0 0.2 0.2 {layer=4}
T {predecoders and 16 word-line drivers;} 640 -125 0 0 0.14 0.14 {}
T {RWL: the dummy row into the replica} 640 -108 0 0 0.14 0.14 {}
C {col_tile.sym} 1400 150 0 0 {name=xcol[15:0]}
C {lab_pin.sym} 1340 80 0 0 {name=l72 lab=BL[15:0]}
C {lab_pin.sym} 1340 100 0 0 {name=l73 lab=BLB[15:0]}
C {lab_pin.sym} 1340 120 0 0 {name=l74 lab=WL[15:0]}
C {lab_pin.sym} 1340 140 0 0 {name=l75 lab=PCH_B}
C {lab_pin.sym} 1340 160 0 0 {name=l76 lab=EN_B[3:0]}
C {lab_pin.sym} 1340 180 0 0 {name=l77 lab=VDD}
C {lab_pin.sym} 1340 200 0 0 {name=l78 lab=VSS}
T {Array: 16 column tiles (drawn)} 1340 -150 0 0 0.2 0.2 {layer=4}
T {16 bit cells, precharge, header and} 1340 -125 0 0 0.14 0.14 {}
T {retention clamp on each column's VVDD;} 1340 -108 0 0 0.14 0.14 {}
T {column c of bit i is 4 i + c} 1340 -91 0 0 0.14 0.14 {}
C {replica_col.sym} 2100 150 0 0 {name=xrep}
C {lab_pin.sym} 2040 80 0 0 {name=l79 lab=RBL}
C {lab_pin.sym} 2040 100 0 0 {name=l80 lab=RWL}
C {lab_pin.sym} 2040 120 0 0 {name=l81 lab=WL[15:0]}
C {lab_pin.sym} 2040 140 0 0 {name=l82 lab=PCH_B}
C {lab_pin.sym} 2040 160 0 0 {name=l83 lab=EN_B[3:0]}
C {lab_pin.sym} 2040 180 0 0 {name=l84 lab=VDD}
C {lab_pin.sym} 2040 200 0 0 {name=l85 lab=VSS}
T {Replica column (drawn)} 2040 -150 0 0 0.2 0.2 {layer=4}
T {at the far end of the word lines,} 2040 -125 0 0 0.14 0.14 {}
T {beyond column 15: RBL times SAE} 2040 -108 0 0 0.14 0.14 {}
T {and the word line's reset} 2040 -91 0 0 0.14 0.14 {}
C {colmux_wd.sym} 1400 850 0 0 {name=xmux[3:0]}
C {lab_pin.sym} 1340 750 0 0 {name=l86 lab=BL[15:0]}
C {lab_pin.sym} 1340 770 0 0 {name=l87 lab=BLB[15:0]}
C {lab_pin.sym} 1340 790 0 0 {name=l88 lab=CS[3:0]}
C {lab_pin.sym} 1340 810 0 0 {name=l89 lab=RDEN}
C {lab_pin.sym} 1340 830 0 0 {name=l90 lab=WEN}
C {lab_pin.sym} 1340 850 0 0 {name=l91 lab=DI[3:0]}
C {lab_pin.sym} 1340 870 0 0 {name=l92 lab=PCH_B}
C {lab_pin.sym} 1340 890 0 0 {name=l93 lab=SBL[3:0]}
C {lab_pin.sym} 1340 910 0 0 {name=l94 lab=SBLB[3:0]}
C {lab_pin.sym} 1340 930 0 0 {name=l95 lab=VDDP}
C {lab_pin.sym} 1340 950 0 0 {name=l96 lab=VDD}
C {lab_pin.sym} 1340 970 0 0 {name=l97 lab=VSS}
T {Column mux and write driver, x4} 1340 550 0 0 0.2 0.2 {layer=4}
T {xmux[i] takes BL[4i+3:4i]: read mux,} 1340 575 0 0 0.14 0.14 {}
T {write driver, sense-line precharge} 1340 592 0 0 0.14 0.14 {}
C {sense_amp.sym} 2100 850 0 0 {name=xsa[3:0]}
C {lab_pin.sym} 2040 750 0 0 {name=l98 lab=SBL[3:0]}
C {lab_pin.sym} 2040 770 0 0 {name=l99 lab=SBLB[3:0]}
C {lab_pin.sym} 2040 790 0 0 {name=l100 lab=SAE}
C {lab_pin.sym} 2040 810 0 0 {name=l101 lab=RST_B}
C {lab_pin.sym} 2040 830 0 0 {name=l102 lab=DO[3:0]}
C {lab_pin.sym} 2040 850 0 0 {name=l103 lab=VDDP}
C {lab_pin.sym} 2040 870 0 0 {name=l104 lab=VSS}
T {Sense amplifiers, x4 (VDDP)} 2040 550 0 0 0.2 0.2 {layer=4}
T {latch on SAE; DO reset while RST_B = 0} 2040 575 0 0 0.14 0.14 {}
C {sleep_hold.sym} 2100 -700 0 0 {name=xhold}
C {lab_pin.sym} 2040 -800 0 0 {name=l105 lab=ENP_B}
C {lab_pin.sym} 2040 -780 0 0 {name=l106 lab=VDDP}
C {lab_pin.sym} 2040 -760 0 0 {name=l107 lab=SBL[3:0]}
C {lab_pin.sym} 2040 -740 0 0 {name=l108 lab=SBLB[3:0]}
C {lab_pin.sym} 2040 -720 0 0 {name=l109 lab=VSS}
T {Sleep pull-downs (VDD)} 2040 -1000 0 0 0.2 0.2 {layer=4}
T {VDDP and the sense lines held at 0 V} 2040 -975 0 0 0.14 0.14 {}
T {while ENP_B is high, the periphery} 2040 -958 0 0 0.14 0.14 {}
T {header open (DR-16)} 2040 -941 0 0 0.14 0.14 {}
T {Estimated wire loads outside the drawn tiles (removed once the periphery is drawn; the tiles carry their own extracted word-line, bit-line,} 0 1340 0 0 0.2 0.2 {layer=4}
T {header-gate and precharge segments)} 0 1365 0 0 0.2 0.2 {layer=4}
C {capa.sym} 0 1500 0 0 {name=Cw_rwl value=12f m=1}
C {lab_pin.sym} 0 1470 0 0 {name=l110 lab=RWL}
C {lab_pin.sym} 0 1530 0 0 {name=l111 lab=VSS}
T {Cw_rwl: 12f, dummy word line's} -20 1550 0 0 0.13 0.13 {}
T {return along the array's bottom} -20 1566 0 0 0.13 0.13 {}
T {edge (layout/array.tcl, in no tile)} -20 1582 0 0 0.13 0.13 {}
C {capa.sym} 350 1500 0 0 {name=Cw_pchb value=5f m=1}
C {lab_pin.sym} 350 1470 0 0 {name=l112 lab=PCH_B}
C {lab_pin.sym} 350 1530 0 0 {name=l113 lab=VSS}
T {Cw_pchb: 5f, precharge line from} 330 1550 0 0 0.13 0.13 {}
T {the array's edge to the 4 muxes} 330 1566 0 0 0.13 0.13 {}
T {(not drawn)} 330 1582 0 0 0.13 0.13 {}
C {capa.sym} 700 1500 0 0 {name=Cw_enpb value=5f m=1}
C {lab_pin.sym} 700 1470 0 0 {name=l114 lab=ENP_B}
C {lab_pin.sym} 700 1530 0 0 {name=l115 lab=VSS}
T {Cw_enpb: 5f, periphery header gate} 680 1550 0 0 0.13 0.13 {}
T {line} 680 1566 0 0 0.13 0.13 {}
C {capa.sym} 700 1700 0 0 {name=Cw_enpmb value=5f m=1}
C {lab_pin.sym} 700 1670 0 0 {name=l128 lab=ENPM_B}
C {lab_pin.sym} 700 1730 0 0 {name=l129 lab=VSS}
T {Cw_enpmb: 5f, main periphery header} 680 1750 0 0 0.13 0.13 {}
T {gate line} 680 1766 0 0 0.13 0.13 {}
C {capa.sym} 1050 1500 0 0 {name=Cw_cs[3:0] value=10f m=1}
C {lab_pin.sym} 1050 1470 0 0 {name=l116 lab=CS[3:0]}
C {lab_pin.sym} 1050 1530 0 0 {name=l117 lab=VSS}
T {Cw_cs[3:0]: 10f, column select} 1030 1550 0 0 0.13 0.13 {}
T {across 4 muxes, about 50 um} 1030 1566 0 0 0.13 0.13 {}
C {capa.sym} 1400 1500 0 0 {name=Cw_do[3:0] value=3f m=1}
C {lab_pin.sym} 1400 1470 0 0 {name=l118 lab=DO[3:0]}
C {lab_pin.sym} 1400 1530 0 0 {name=l119 lab=VSS}
T {Cw_do[3:0]: 3f, sense amp to} 1380 1550 0 0 0.13 0.13 {}
T {isolation gate} 1380 1566 0 0 0.13 0.13 {}
C {capa.sym} 1750 1500 0 0 {name=Cw_qen value=5f m=1}
C {lab_pin.sym} 1750 1470 0 0 {name=l120 lab=QEN}
C {lab_pin.sym} 1750 1530 0 0 {name=l121 lab=VSS}
T {Cw_qen: 5f, sequencer to isolation} 1730 1550 0 0 0.13 0.13 {}
C {capa.sym} 2100 1500 0 0 {name=Cw_qenb value=10f m=1}
C {lab_pin.sym} 2100 1470 0 0 {name=l122 lab=QEN_B}
C {lab_pin.sym} 2100 1530 0 0 {name=l123 lab=VSS}
T {Cw_qenb: 10f, clamp gate line along} 2080 1550 0 0 0.13 0.13 {}
T {the decoder and muxes} 2080 1566 0 0 0.13 0.13 {}
C {capa.sym} 2450 1500 0 0 {name=Cw_wlen value=5f m=1}
C {lab_pin.sym} 2450 1470 0 0 {name=l124 lab=WLEN}
C {lab_pin.sym} 2450 1530 0 0 {name=l125 lab=VSS}
T {Cw_wlen: 5f, ctrl to decoder} 2430 1550 0 0 0.13 0.13 {}
C {capa.sym} 2800 1500 0 0 {name=Cw_sae value=8f m=1}
C {lab_pin.sym} 2800 1470 0 0 {name=l126 lab=SAE}
C {lab_pin.sym} 2800 1530 0 0 {name=l127 lab=VSS}
T {Cw_sae: 8f, sense enable across 4} 2780 1550 0 0 0.13 0.13 {}
T {sense amps} 2780 1566 0 0 0.13 0.13 {}
