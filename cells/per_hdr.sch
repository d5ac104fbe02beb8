v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -1200 0 0 0 {name=p1 lab=VDD}
C {iopin.sym} -1200 40 0 0 {name=p2 lab=VDDP}
C {ipin.sym} -1200 80 0 0 {name=p3 lab=ENP_B}
C {ipin.sym} -1200 120 0 0 {name=p4 lab=EN1_B}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MH L=0.3 W=240 nf=40 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 30 0 0 {name=l1 lab=VDDP}
C {lab_pin.sym} 20 -30 0 0 {name=l2 lab=VDD}
C {lab_pin.sym} -20 0 0 0 {name=l3 lab=EN1_B}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=VDD}
T {MH: 240/0.3, main header, closed on EN1_B (the top's ENPM_B, which follows header finger 1) a stage after the trickle device, its edge 1 to 3 ns; 40 fingers of 6 um: about 30 ohm at ss, 1.62 V; off-leakage nA at ff, 125 C} -20 50 0 0 0.2 0.2 {}
T {per_hdr: PMOS header of the gated periphery supply VDDP (DR-10): a trickle device on ENP_B, then the main header on EN1_B. L = 0.3 um: the kit's pfet at L = 0.15} -900 -400 0 0 0.2 0.2 {}
T {leaks about 0.2 uA/um at ff, 125 C, 0.3 um about 1 pA/um. Width for VDDP droop: about 30 ohm on at ss, -40 C.} -900 -375 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 420 0 0 0 {name=MHT L=1 W=8 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 440 30 0 0 {name=l5 lab=VDDP}
C {lab_pin.sym} 440 -30 0 0 {name=l6 lab=VDD}
C {lab_pin.sym} 400 0 0 0 {name=l7 lab=ENP_B}
C {lab_pin.sym} 440 0 0 0 {name=l8 lab=VDD}
T {MHT: 8/1, trickle device, closed first (ENP_B, with the column trickle fingers): about 0.4 mA at most, so VDDP (about 1 pF) is near VDD when the main header closes a stage later, even at fs (a 4/1 device left it at 1.13 V of 1.62 there, and the main header then set the soft-wake peak), without the inrush that the 240 um header would draw alone (DR-11)} 400 50 0 0 0.2 0.2 {}
