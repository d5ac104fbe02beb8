v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 4 -40 -110 120 110 {}
B 5 -62.5 -102.5 -57.5 -97.5 {name=QEN dir=in}
L 4 -60 -100 -40 -100 {}
T {QEN} -35 -106 0 0 0.12 0.12 {}
B 5 -62.5 -82.5 -57.5 -77.5 {name=QEN_B dir=in}
L 4 -60 -80 -40 -80 {}
T {QEN_B} -35 -86 0 0 0.12 0.12 {}
B 5 -62.5 -62.5 -57.5 -57.5 {name=DO[3:0] dir=in}
L 4 -60 -60 -40 -60 {}
T {DO[3:0]} -35 -66 0 0 0.12 0.12 {}
B 5 -62.5 -42.5 -57.5 -37.5 {name=Q[3:0] dir=out}
L 4 -60 -40 -40 -40 {}
T {Q[3:0]} -35 -46 0 0 0.12 0.12 {}
B 5 -62.5 -22.5 -57.5 -17.5 {name=WL[15:0] dir=inout}
L 4 -60 -20 -40 -20 {}
T {WL[15:0]} -35 -26 0 0 0.12 0.12 {}
B 5 -62.5 -2.5 -57.5 2.5 {name=RWL dir=inout}
L 4 -60 0 -40 0 {}
T {RWL} -35 -6 0 0 0.12 0.12 {}
B 5 -62.5 17.5 -57.5 22.5 {name=PCH_B dir=inout}
L 4 -60 20 -40 20 {}
T {PCH_B} -35 14 0 0 0.12 0.12 {}
B 5 -62.5 37.5 -57.5 42.5 {name=CS[3:0] dir=inout}
L 4 -60 40 -40 40 {}
T {CS[3:0]} -35 34 0 0 0.12 0.12 {}
B 5 -62.5 57.5 -57.5 62.5 {name=VDD dir=inout}
L 4 -60 60 -40 60 {}
T {VDD} -35 54 0 0 0.12 0.12 {}
B 5 -62.5 77.5 -57.5 82.5 {name=VSS dir=inout}
L 4 -60 80 -40 80 {}
T {VSS} -35 74 0 0 0.12 0.12 {}
T {@symname} 0 120 0 0 0.2 0.2 {}
T {@name} 0 -130 0 0 0.2 0.2 {}
