v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {inv_drv: driver inverter, two fingers a device, on the gated periphery supply VDDP} -80 -420 0 0 0.25 0.25 {}
T {For loads that need a PMOS wider than 5 um (the kit's model bins stop there): each device is drawn} -80 -380 0 0 0.17 0.17 {}
T {as two fingers of W/2. Sizes are parameters (WN, WP), set on each instance with the reason in the} -80 -358 0 0 0.17 0.17 {}
T {parent; L is the minimum. Bodies as in inv: MP's n-well on VDDP (DR-16), MN's on VSS.} -80 -336 0 0 0.17 0.17 {}
C {ipin.sym} -80 -260 0 0 {name=p1 lab=A}
C {iopin.sym} -80 -230 0 0 {name=p2 lab=VDDP}
C {iopin.sym} -80 -200 0 0 {name=p3 lab=VSS}
C {opin.sym} 360 0 0 0 {name=p4 lab=Y}
C {sky130_fd_pr/pfet_01v8.sym} 200 -100 0 0 {name=MP L=0.15 W=WP nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 180 -100 0 0 {name=l5 lab=A}
C {lab_pin.sym} 220 -100 0 1 {name=l6 lab=VDDP}
C {sky130_fd_pr/nfet_01v8.sym} 200 100 0 0 {name=MN L=0.15 W=WN nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 180 100 0 0 {name=l7 lab=A}
C {lab_pin.sym} 220 100 0 1 {name=l8 lab=VSS}
N 220 -130 220 -160 {lab=}
C {lab_pin.sym} 220 -160 3 0 {name=l9 lab=VDDP}
N 220 130 220 160 {lab=}
C {lab_pin.sym} 220 160 1 0 {name=l10 lab=VSS}
N 220 -70 220 0 {lab=Y}
N 220 0 220 70 {lab=Y}
N 220 0 360 0 {lab=Y}
T {MP: W = WP, L = 0.15, 2 fingers. Default 8/0.15: twice the NMOS for equal edges; fingers of 4 um.} 280 -120 0 0 0.15 0.15 {}
T {MN: W = WN, L = 0.15, 2 fingers. Default 4/0.15: fingers of 2 um.} 280 80 0 0 0.15 0.15 {}
