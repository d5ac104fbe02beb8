v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {clamp: hand-kept schematic; LVS compares layout/clamp.tcl's drawing with it. Retention clamp: diode-connected PMOS, gate = drain = VVDD, source and well VDD.} -1200 -500 0 0 0.25 0.25 {}
C {iopin.sym} -1200 40 0 0 {name=p1 lab=VDD}
C {iopin.sym} -1200 80 0 0 {name=p2 lab=VVDD}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MCL L=0.3 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 30 0 0 {name=l1 lab=VVDD}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=VVDD}
C {lab_pin.sym} 20 -30 0 0 {name=l3 lab=VDD}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=VDD}
T {MCL: 0.84/0.3, holds VVDD near VDD - |Vtp| while 16 cells leak about 50 nA at ff, 125 C; L 0.3 for less spread of Vt} -20 50 0 0 0.15 0.15 {}
