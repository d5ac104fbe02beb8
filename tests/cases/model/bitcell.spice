* A bit cell as signoff writes it into cells.spice, for tests/test_model.py (sizes made up)
.subckt bitcell BL BLB WL VVDD VDD VSS
XMPG1 BL WL Q VSS sky130_fd_pr__nfet_01v8 l=0.3 w=0.42 nf=1 mult=1 m=1
XMPD1 Q QB VSS VSS sky130_fd_pr__nfet_01v8 l=0.3 w=0.84 nf=1 mult=1 m=1
XMPU1 Q QB VVDD VDD sky130_fd_pr__pfet_01v8 l=0.3 w=0.42 nf=1 mult=1 m=1
XMPG2 BLB WL QB VSS sky130_fd_pr__nfet_01v8 l=0.3 w=0.42 nf=1 mult=1 m=1
XMPD2 QB Q VSS VSS sky130_fd_pr__nfet_01v8 l=0.3 w=0.84 nf=1 mult=1 m=1
XMPU2 QB Q VVDD VDD sky130_fd_pr__pfet_01v8 l=0.3 w=0.42 nf=1 mult=1 m=1
.ends bitcell
