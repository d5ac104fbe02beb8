v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname WN=@WN WP=@WP"
template="name=x1 WN=0.84 WP=0.84"
}
V {}
S {}
E {}
B 5 -62.5 -22.5 -57.5 -17.5 {name=A dir=in}
B 5 -62.5 17.5 -57.5 22.5 {name=B dir=in}
B 5 57.5 -2.5 62.5 2.5 {name=Y dir=out}
B 5 -2.5 -42.5 2.5 -37.5 {name=VDDP dir=inout}
B 5 -2.5 37.5 2.5 42.5 {name=VSS dir=inout}
L 4 0 -40 0 -20 {}
L 4 0 20 0 40 {}
T {VDDP} 4 -44 0 0 0.1 0.1 {}
T {VSS} 4 34 0 0 0.1 0.1 {}
L 4 -30 -30 -30 30 {}
L 4 -30 -30 0 -30 {}
L 4 -30 30 0 30 {}
A 4 0 0 30 270 180 {}
A 4 35 0 5 180 360 {}
L 4 40 0 60 0 {}
T {Y} 45 -14 0 0 0.12 0.12 {}
L 4 -60 -20 -30 -20 {}
L 4 -60 20 -30 20 {}
T {A} -55 -34 0 0 0.12 0.12 {}
T {B} -55 6 0 0 0.12 0.12 {}
T {@name} -30 -50 0 0 0.15 0.15 {}
T {@WN/@WP} -28 -8 0 0 0.1 0.1 {}
