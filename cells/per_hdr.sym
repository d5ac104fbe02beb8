v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 4 -40 -110 120 -30 {}
B 5 -62.5 -102.5 -57.5 -97.5 {name=VDD dir=inout}
L 4 -60 -100 -40 -100 {}
T {VDD} -35 -106 0 0 0.12 0.12 {}
B 5 -62.5 -82.5 -57.5 -77.5 {name=VDDP dir=inout}
L 4 -60 -80 -40 -80 {}
T {VDDP} -35 -86 0 0 0.12 0.12 {}
B 5 -62.5 -62.5 -57.5 -57.5 {name=ENP_B dir=in}
L 4 -60 -60 -40 -60 {}
T {ENP_B} -35 -66 0 0 0.12 0.12 {}
B 5 -62.5 -42.5 -57.5 -37.5 {name=EN1_B dir=in}
L 4 -60 -40 -40 -40 {}
T {EN1_B} -35 -46 0 0 0.12 0.12 {}
T {@symname} 0 -20 0 0 0.2 0.2 {}
T {@name} 0 -130 0 0 0.2 0.2 {}
