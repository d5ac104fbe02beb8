v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 4 -40 -50 120 30 {}
B 5 -62.5 -32.5 -57.5 -27.5 {name=VDD dir=inout}
L 4 -60 -30 -40 -30 {}
T {VDD} -35 -36 0 0 0.12 0.12 {}
B 5 -62.5 -12.5 -57.5 -7.5 {name=VVDD dir=inout}
L 4 -60 -10 -40 -10 {}
T {VVDD} -35 -16 0 0 0.12 0.12 {}
B 5 -62.5 7.5 -57.5 12.5 {name=EN_B[3:0] dir=in}
L 4 -60 10 -40 10 {}
T {EN_B[3:0]} -35 4 0 0 0.12 0.12 {}
T {@symname} 0 40 0 0 0.2 0.2 {}
T {@name} 0 -70 0 0 0.2 0.2 {}
