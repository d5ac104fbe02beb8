v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 4 -40 -110 120 -10 {}
B 5 -62.5 -102.5 -57.5 -97.5 {name=SLP dir=in}
L 4 -60 -100 -40 -100 {}
T {SLP} -35 -106 0 0 0.12 0.12 {}
B 5 -62.5 -82.5 -57.5 -77.5 {name=VDDP dir=inout}
L 4 -60 -80 -40 -80 {}
T {VDDP} -35 -86 0 0 0.12 0.12 {}
B 5 -62.5 -62.5 -57.5 -57.5 {name=SBL[3:0] dir=inout}
L 4 -60 -60 -40 -60 {}
T {SBL[3:0]} -35 -66 0 0 0.12 0.12 {}
B 5 -62.5 -42.5 -57.5 -37.5 {name=SBLB[3:0] dir=inout}
L 4 -60 -40 -40 -40 {}
T {SBLB[3:0]} -35 -46 0 0 0.12 0.12 {}
B 5 -62.5 -22.5 -57.5 -17.5 {name=VSS dir=inout}
L 4 -60 -20 -40 -20 {}
T {VSS} -35 -26 0 0 0.12 0.12 {}
T {@symname} 0 0 0 0 0.2 0.2 {}
T {@name} 0 -130 0 0 0.2 0.2 {}
