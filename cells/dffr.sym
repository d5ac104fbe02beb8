v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 5 -62.5 -32.5 -57.5 -27.5 {name=D dir=in}
B 5 -62.5 -2.5 -57.5 2.5 {name=CLK dir=in}
B 5 -62.5 27.5 -57.5 32.5 {name=RST_B dir=in}
B 5 57.5 -32.5 62.5 -27.5 {name=Q dir=out}
B 5 -2.5 -62.5 2.5 -57.5 {name=VDDP dir=inout}
B 5 -2.5 57.5 2.5 62.5 {name=VSS dir=inout}
B 4 -40 -50 40 50 {}
L 4 -60 -30 -40 -30 {}
L 4 -60 0 -40 0 {}
L 4 -60 30 -40 30 {}
L 4 40 -30 60 -30 {}
L 4 0 -60 0 -50 {}
L 4 0 50 0 60 {}
L 4 -40 -8 -30 0 {}
L 4 -40 8 -30 0 {}
T {D} -35 -37 0 0 0.12 0.12 {}
T {RST_B} -35 23 0 0 0.12 0.12 {}
T {Q} 25 -37 0 0 0.12 0.12 {}
T {VDDP} 4 -48 0 0 0.1 0.1 {}
T {VSS} 4 38 0 0 0.1 0.1 {}
T {@name} -40 -72 0 0 0.15 0.15 {}
T {@symname} -40 52 0 0 0.12 0.12 {}
