v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 4 -40 -110 120 130 {}
B 5 -62.5 -102.5 -57.5 -97.5 {name=BL[3:0] dir=inout}
L 4 -60 -100 -40 -100 {}
T {BL[3:0]} -35 -106 0 0 0.12 0.12 {}
B 5 -62.5 -82.5 -57.5 -77.5 {name=BLB[3:0] dir=inout}
L 4 -60 -80 -40 -80 {}
T {BLB[3:0]} -35 -86 0 0 0.12 0.12 {}
B 5 -62.5 -62.5 -57.5 -57.5 {name=CS[3:0] dir=in}
L 4 -60 -60 -40 -60 {}
T {CS[3:0]} -35 -66 0 0 0.12 0.12 {}
B 5 -62.5 -42.5 -57.5 -37.5 {name=RDEN dir=in}
L 4 -60 -40 -40 -40 {}
T {RDEN} -35 -46 0 0 0.12 0.12 {}
B 5 -62.5 -22.5 -57.5 -17.5 {name=WEN dir=in}
L 4 -60 -20 -40 -20 {}
T {WEN} -35 -26 0 0 0.12 0.12 {}
B 5 -62.5 -2.5 -57.5 2.5 {name=D dir=in}
L 4 -60 0 -40 0 {}
T {D} -35 -6 0 0 0.12 0.12 {}
B 5 -62.5 17.5 -57.5 22.5 {name=PCH_B dir=in}
L 4 -60 20 -40 20 {}
T {PCH_B} -35 14 0 0 0.12 0.12 {}
B 5 -62.5 37.5 -57.5 42.5 {name=SBL dir=inout}
L 4 -60 40 -40 40 {}
T {SBL} -35 34 0 0 0.12 0.12 {}
B 5 -62.5 57.5 -57.5 62.5 {name=SBLB dir=inout}
L 4 -60 60 -40 60 {}
T {SBLB} -35 54 0 0 0.12 0.12 {}
B 5 -62.5 77.5 -57.5 82.5 {name=VDDP dir=inout}
L 4 -60 80 -40 80 {}
T {VDDP} -35 74 0 0 0.12 0.12 {}
B 5 -62.5 97.5 -57.5 102.5 {name=VDD dir=inout}
L 4 -60 100 -40 100 {}
T {VDD} -35 94 0 0 0.12 0.12 {}
B 5 -62.5 117.5 -57.5 122.5 {name=VSS dir=inout}
L 4 -60 120 -40 120 {}
T {VSS} -35 114 0 0 0.12 0.12 {}
T {@symname} 0 140 0 0 0.2 0.2 {}
T {@name} 0 -130 0 0 0.2 0.2 {}
