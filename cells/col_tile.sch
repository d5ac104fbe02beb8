v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {col_tile: hand-kept schematic; LVS compares layout/col_tile.tcl's drawing with it. One column: 16 bit cells, precharge, header and clamp on the column's own VVDD.} -1200 -500 0 0 0.25 0.25 {}
C {iopin.sym} -1200 40 0 0 {name=p1 lab=BL}
C {iopin.sym} -1200 80 0 0 {name=p2 lab=BLB}
C {ipin.sym} -1200 120 0 0 {name=p3 lab=WL[15:0]}
C {ipin.sym} -1200 160 0 0 {name=p4 lab=PCH_B}
C {ipin.sym} -1200 200 0 0 {name=p5 lab=EN_B[3:0]}
C {iopin.sym} -1200 240 0 0 {name=p6 lab=VDD}
C {iopin.sym} -1200 280 0 0 {name=p7 lab=VSS}
C {bitcell.sym} 100 0 0 0 {name=xc[15:0]}
C {lab_pin.sym} 40 -50 0 0 {name=l1 lab=BL}
C {lab_pin.sym} 40 -30 0 0 {name=l2 lab=BLB}
C {lab_pin.sym} 40 -10 0 0 {name=l3 lab=WL[15:0]}
C {lab_pin.sym} 40 10 0 0 {name=l4 lab=VVDD}
C {lab_pin.sym} 40 30 0 0 {name=l5 lab=VDD}
C {lab_pin.sym} 40 50 0 0 {name=l6 lab=VSS}
T {xc[15:0]: 16 cells, each its own instance (own mismatch draw)} 0 90 0 0 0.15 0.15 {}
C {precharge.sym} 520 0 0 0 {name=xpch}
C {lab_pin.sym} 460 -50 0 0 {name=l7 lab=BL}
C {lab_pin.sym} 460 -30 0 0 {name=l8 lab=BLB}
C {lab_pin.sym} 460 -10 0 0 {name=l9 lab=PCH_B}
C {lab_pin.sym} 460 10 0 0 {name=l10 lab=VVDD}
C {lab_pin.sym} 460 30 0 0 {name=l11 lab=VDD}
C {header.sym} 940 0 0 0 {name=xhdr}
C {lab_pin.sym} 880 -30 0 0 {name=l12 lab=VDD}
C {lab_pin.sym} 880 -10 0 0 {name=l13 lab=VVDD}
C {lab_pin.sym} 880 10 0 0 {name=l14 lab=EN_B[3:0]}
C {clamp.sym} 1360 0 0 0 {name=xclamp}
C {lab_pin.sym} 1300 -10 0 0 {name=l15 lab=VDD}
C {lab_pin.sym} 1300 10 0 0 {name=l16 lab=VVDD}
