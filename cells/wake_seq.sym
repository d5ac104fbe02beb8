v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=primitive
format="@name @pinlist wake_seq"
template="name=xwake"
}
V {}
S {}
E {}
T {wake_seq: the soft-wake sequencer, rtl/wake_seq.sv synthesised to kit cells (make seq-netlist writes build/netlist/wake_seq.spice); a primitive here, so xschem does not descend} -60 -140 0 0 0.15 0.15 {}
B 4 -60 -100 60 120 {}
B 5 -62.5 -82.5 -57.5 -77.5 {name=CLK dir=in}
B 5 -62.5 -62.5 -57.5 -57.5 {name=RST_N dir=in}
B 5 -62.5 -42.5 -57.5 -37.5 {name=SLEEP dir=in}
B 5 -62.5 -22.5 -57.5 -17.5 {name=FAST dir=in}
B 5 57.5 -82.5 62.5 -77.5 {name=EN[3:0] dir=out}
B 5 57.5 -62.5 62.5 -57.5 {name=ENP dir=out}
B 5 57.5 -42.5 62.5 -37.5 {name=READY dir=out}
B 5 57.5 -22.5 62.5 -17.5 {name=QEN dir=out}
B 5 -2.5 -102.5 2.5 -97.5 {name=VDD dir=inout}
B 5 -2.5 117.5 2.5 122.5 {name=VSS dir=inout}
T {@name} -50 90 0 0 0.2 0.2 {}
