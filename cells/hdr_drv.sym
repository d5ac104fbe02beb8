v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 4 -40 -110 120 90 {}
B 5 -62.5 -102.5 -57.5 -97.5 {name=EN[3:0] dir=in}
L 4 -60 -100 -40 -100 {}
T {EN[3:0]} -35 -106 0 0 0.12 0.12 {}
B 5 -62.5 -82.5 -57.5 -77.5 {name=ENP dir=in}
L 4 -60 -80 -40 -80 {}
T {ENP} -35 -86 0 0 0.12 0.12 {}
B 5 -62.5 -62.5 -57.5 -57.5 {name=QEN dir=in}
L 4 -60 -60 -40 -60 {}
T {QEN} -35 -66 0 0 0.12 0.12 {}
B 5 -62.5 -42.5 -57.5 -37.5 {name=EN_B[3:0] dir=out}
L 4 -60 -40 -40 -40 {}
T {EN_B[3:0]} -35 -46 0 0 0.12 0.12 {}
B 5 -62.5 -22.5 -57.5 -17.5 {name=ENP_B dir=out}
L 4 -60 -20 -40 -20 {}
T {ENP_B} -35 -26 0 0 0.12 0.12 {}
B 5 -62.5 -2.5 -57.5 2.5 {name=ENPM_B dir=out}
L 4 -60 0 -40 0 {}
T {ENPM_B} -35 -6 0 0 0.12 0.12 {}
B 5 -62.5 17.5 -57.5 22.5 {name=QEN_B dir=out}
L 4 -60 20 -40 20 {}
T {QEN_B} -35 14 0 0 0.12 0.12 {}
B 5 -62.5 37.5 -57.5 42.5 {name=VDD dir=inout}
L 4 -60 40 -40 40 {}
T {VDD} -35 34 0 0 0.12 0.12 {}
B 5 -62.5 57.5 -57.5 62.5 {name=VSS dir=inout}
L 4 -60 60 -40 60 {}
T {VSS} -35 54 0 0 0.12 0.12 {}
T {@symname} 0 100 0 0 0.2 0.2 {}
T {@name} 0 -130 0 0 0.2 0.2 {}
