v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname WN=@WN WP=@WP"
template="name=x1 WN=4 WP=8"
}
V {}
S {}
E {}
B 5 -62.5 -2.5 -57.5 2.5 {name=A dir=in}
B 5 57.5 -2.5 62.5 2.5 {name=Y dir=out}
B 5 -2.5 -42.5 2.5 -37.5 {name=VDDP dir=inout}
B 5 -2.5 37.5 2.5 42.5 {name=VSS dir=inout}
L 4 0 -40 0 -20 {}
L 4 0 20 0 40 {}
T {VDDP} 4 -44 0 0 0.1 0.1 {}
T {VSS} 4 34 0 0 0.1 0.1 {}
L 4 -60 0 -25 0 {}
L 4 -25 -25 -25 25 {}
L 4 -25 -25 20 0 {}
L 4 -25 25 20 0 {}
L 4 -20 -10 -20 10 {}
A 4 25 0 5 180 360 {}
L 4 30 0 60 0 {}
T {A} -55 -14 0 0 0.12 0.12 {}
T {Y} 45 -14 0 0 0.12 0.12 {}
T {@name} -20 -45 0 0 0.15 0.15 {}
T {@WN/@WP, 2 fingers} -20 28 0 0 0.1 0.1 {}
