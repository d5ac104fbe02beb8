v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 4 -40 -70 120 70 {}
B 5 -62.5 -52.5 -57.5 -47.5 {name=RBL dir=inout}
L 4 -60 -50 -40 -50 {}
T {RBL} -35 -56 0 0 0.12 0.12 {}
B 5 -62.5 -32.5 -57.5 -27.5 {name=RBLB dir=inout}
L 4 -60 -30 -40 -30 {}
T {RBLB} -35 -36 0 0 0.12 0.12 {}
B 5 -62.5 -12.5 -57.5 -7.5 {name=WL dir=in}
L 4 -60 -10 -40 -10 {}
T {WL} -35 -16 0 0 0.12 0.12 {}
B 5 -62.5 7.5 -57.5 12.5 {name=VVDD dir=inout}
L 4 -60 10 -40 10 {}
T {VVDD} -35 4 0 0 0.12 0.12 {}
B 5 -62.5 27.5 -57.5 32.5 {name=VDD dir=inout}
L 4 -60 30 -40 30 {}
T {VDD} -35 24 0 0 0.12 0.12 {}
B 5 -62.5 47.5 -57.5 52.5 {name=VSS dir=inout}
L 4 -60 50 -40 50 {}
T {VSS} -35 44 0 0 0.12 0.12 {}
T {@symname} 0 80 0 0 0.2 0.2 {}
T {@name} 0 -90 0 0 0.2 0.2 {}
