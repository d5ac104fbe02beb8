v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 4 -40 -230 120 210 {}
B 5 -62.5 -212.5 -57.5 -207.5 {name=CLK dir=in}
L 4 -60 -210 -40 -210 {}
T {CLK} -35 -216 0 0 0.12 0.12 {}
B 5 -62.5 -192.5 -57.5 -187.5 {name=CE dir=in}
L 4 -60 -190 -40 -190 {}
T {CE} -35 -196 0 0 0.12 0.12 {}
B 5 -62.5 -172.5 -57.5 -167.5 {name=WE dir=in}
L 4 -60 -170 -40 -170 {}
T {WE} -35 -176 0 0 0.12 0.12 {}
B 5 -62.5 -152.5 -57.5 -147.5 {name=A[5:0] dir=in}
L 4 -60 -150 -40 -150 {}
T {A[5:0]} -35 -156 0 0 0.12 0.12 {}
B 5 -62.5 -132.5 -57.5 -127.5 {name=D[3:0] dir=in}
L 4 -60 -130 -40 -130 {}
T {D[3:0]} -35 -136 0 0 0.12 0.12 {}
B 5 -62.5 -112.5 -57.5 -107.5 {name=READY dir=in}
L 4 -60 -110 -40 -110 {}
T {READY} -35 -116 0 0 0.12 0.12 {}
B 5 -62.5 -92.5 -57.5 -87.5 {name=QEN dir=in}
L 4 -60 -90 -40 -90 {}
T {QEN} -35 -96 0 0 0.12 0.12 {}
B 5 -62.5 -72.5 -57.5 -67.5 {name=RBL dir=in}
L 4 -60 -70 -40 -70 {}
T {RBL} -35 -76 0 0 0.12 0.12 {}
B 5 -62.5 -52.5 -57.5 -47.5 {name=RWL dir=in}
L 4 -60 -50 -40 -50 {}
T {RWL} -35 -56 0 0 0.12 0.12 {}
B 5 -62.5 -32.5 -57.5 -27.5 {name=RA[3:0] dir=out}
L 4 -60 -30 -40 -30 {}
T {RA[3:0]} -35 -36 0 0 0.12 0.12 {}
B 5 -62.5 -12.5 -57.5 -7.5 {name=WLEN dir=out}
L 4 -60 -10 -40 -10 {}
T {WLEN} -35 -16 0 0 0.12 0.12 {}
B 5 -62.5 7.5 -57.5 12.5 {name=PCH_B dir=out}
L 4 -60 10 -40 10 {}
T {PCH_B} -35 4 0 0 0.12 0.12 {}
B 5 -62.5 27.5 -57.5 32.5 {name=SAE dir=out}
L 4 -60 30 -40 30 {}
T {SAE} -35 24 0 0 0.12 0.12 {}
B 5 -62.5 47.5 -57.5 52.5 {name=CS[3:0] dir=out}
L 4 -60 50 -40 50 {}
T {CS[3:0]} -35 44 0 0 0.12 0.12 {}
B 5 -62.5 67.5 -57.5 72.5 {name=RDEN dir=out}
L 4 -60 70 -40 70 {}
T {RDEN} -35 64 0 0 0.12 0.12 {}
B 5 -62.5 87.5 -57.5 92.5 {name=WEN dir=out}
L 4 -60 90 -40 90 {}
T {WEN} -35 84 0 0 0.12 0.12 {}
B 5 -62.5 107.5 -57.5 112.5 {name=DI[3:0] dir=out}
L 4 -60 110 -40 110 {}
T {DI[3:0]} -35 104 0 0 0.12 0.12 {}
B 5 -62.5 127.5 -57.5 132.5 {name=RST_B dir=out}
L 4 -60 130 -40 130 {}
T {RST_B} -35 124 0 0 0.12 0.12 {}
B 5 -62.5 147.5 -57.5 152.5 {name=VDDP dir=inout}
L 4 -60 150 -40 150 {}
T {VDDP} -35 144 0 0 0.12 0.12 {}
B 5 -62.5 167.5 -57.5 172.5 {name=VDD dir=inout}
L 4 -60 170 -40 170 {}
T {VDD} -35 164 0 0 0.12 0.12 {}
B 5 -62.5 187.5 -57.5 192.5 {name=VSS dir=inout}
L 4 -60 190 -40 190 {}
T {VSS} -35 184 0 0 0.12 0.12 {}
T {@symname} 0 220 0 0 0.2 0.2 {}
T {@name} 0 -250 0 0 0.2 0.2 {}
