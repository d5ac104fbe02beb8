v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {replica_col: hand-kept schematic; LVS compares layout/replica_col.tcl's drawing with it. Replica column at the far end of the word lines: 4 replica cells on RWL discharge RBL about 4 times faster than a cell discharges its bit line, so RBL trips ctrl's receiver when the far BL pair has about 0.9 V / 4; the other 12 replica cells have WL on VSS. WL[15:0] pass through the tile (their wire load is in the top).} -1200 -500 0 0 0.25 0.25 {}
C {iopin.sym} -1200 40 0 0 {name=p1 lab=RBL}
C {ipin.sym} -1200 80 0 0 {name=p2 lab=RWL}
C {ipin.sym} -1200 120 0 0 {name=p3 lab=WL[15:0]}
C {ipin.sym} -1200 160 0 0 {name=p4 lab=PCH_B}
C {ipin.sym} -1200 200 0 0 {name=p5 lab=EN_B[3:0]}
C {iopin.sym} -1200 240 0 0 {name=p6 lab=VDD}
C {iopin.sym} -1200 280 0 0 {name=p7 lab=VSS}
C {replica_cell.sym} 100 0 0 0 {name=xr[3:0]}
C {lab_pin.sym} 40 -50 0 0 {name=l1 lab=RBL}
C {lab_pin.sym} 40 -30 0 0 {name=l2 lab=RBLB}
C {lab_pin.sym} 40 -10 0 0 {name=l3 lab=RWL}
C {lab_pin.sym} 40 10 0 0 {name=l4 lab=VVDD}
C {lab_pin.sym} 40 30 0 0 {name=l5 lab=VDD}
C {lab_pin.sym} 40 50 0 0 {name=l6 lab=VSS}
T {xr[3:0]: k = 4: RBL's fall rate is k cells' current} 0 90 0 0 0.15 0.15 {}
C {replica_cell.sym} 520 0 0 0 {name=xd[11:0]}
C {lab_pin.sym} 460 -50 0 0 {name=l7 lab=RBL}
C {lab_pin.sym} 460 -30 0 0 {name=l8 lab=RBLB}
C {lab_pin.sym} 460 -10 0 0 {name=l9 lab=VSS}
C {lab_pin.sym} 460 10 0 0 {name=l10 lab=VVDD}
C {lab_pin.sym} 460 30 0 0 {name=l11 lab=VDD}
C {lab_pin.sym} 460 50 0 0 {name=l12 lab=VSS}
T {xd[11:0]: dummies: same junctions and leakage on RBL as a column} 420 90 0 0 0.15 0.15 {}
C {precharge.sym} 940 0 0 0 {name=xpch}
C {lab_pin.sym} 880 -50 0 0 {name=l13 lab=RBL}
C {lab_pin.sym} 880 -30 0 0 {name=l14 lab=RBLB}
C {lab_pin.sym} 880 -10 0 0 {name=l15 lab=PCH_B}
C {lab_pin.sym} 880 10 0 0 {name=l16 lab=VVDD}
C {lab_pin.sym} 880 30 0 0 {name=l17 lab=VDD}
C {header.sym} 1360 0 0 0 {name=xhdr}
C {lab_pin.sym} 1300 -30 0 0 {name=l18 lab=VDD}
C {lab_pin.sym} 1300 -10 0 0 {name=l19 lab=VVDD}
C {lab_pin.sym} 1300 10 0 0 {name=l20 lab=EN_B[3:0]}
C {clamp.sym} 1780 0 0 0 {name=xclamp}
C {lab_pin.sym} 1720 -10 0 0 {name=l21 lab=VDD}
C {lab_pin.sym} 1720 10 0 0 {name=l22 lab=VVDD}
