* col_tile block bench: a write of 0 and a read of the top cell (row 15, the farthest from the
* column mux) through the tile alone, as signoff extracts it from the layout.
* Every input comes from {vdd} through 50 ohm with 100 ps edges; the supply is a source.
* EN_B[3:0] low (all header fingers on).
*   0-1 ns    PCH_B low: the pair precharges to VVDD
*   1.3-2.6   every word line high, with a bench write driver (NMOS 2/0.15, as the column
*             mux's) pulling BL to VSS from 1.2 to 2.7 ns: all 16 cells store Q = 0, whatever
*             the operating point left them at (at ss, -40 C it leaves them near mid-supply)
*   3-13 ns   PCH_B low again: the pair precharges (a 20 ns cycle leaves it about this long;
*             at ss, -40 C the long-L precharge needs more than 2 ns after a full swing)
*   13.3 ns   WL[15] rises: the cell pulls BL down against the pair's own load
* Load: each bit line carries 3 fF, the column mux's junctions (its next stage).
* Prints t_read_ps, from WL[15] at half supply to BLB - BL = 120 mV (the sense amplifier's
* least input with margin, as in the access budget). A cell that the write did not flip pulls
* BLB instead, and the measure fails, which voids the run.
.include $ROOT/build/netlist/col_tile.spice
vsup vdd 0 {vdd}
vpch pch_s 0 pwl(0 0 1n 0 1.1n {vdd} 3n {vdd} 3.1n 0 13n 0 13.1n {vdd})
vwl wl_s 0 pwl(0 0 1.3n 0 1.4n {vdd} 2.6n {vdd} 2.7n 0 13.3n 0 13.4n {vdd} 14.6n {vdd} 14.7n 0)
vwo wo_s 0 pwl(0 0 1.3n 0 1.4n {vdd} 2.6n {vdd} 2.7n 0)
vwd wd_s 0 pwl(0 0 1.2n 0 1.3n {vdd} 2.7n {vdd} 2.8n 0)
rpch pch_s pchb 50
rwl wl_s wl15 50
rwd wd_s wd 50
ren3 enb3 0 50
ren2 enb2 0 50
ren1 enb1 0 50
ren0 enb0 0 50
rw14 wo_s wl14 50
rw13 wo_s wl13 50
rw12 wo_s wl12 50
rw11 wo_s wl11 50
rw10 wo_s wl10 50
rw9 wo_s wl9 50
rw8 wo_s wl8 50
rw7 wo_s wl7 50
rw6 wo_s wl6 50
rw5 wo_s wl5 50
rw4 wo_s wl4 50
rw3 wo_s wl3 50
rw2 wo_s wl2 50
rw1 wo_s wl1 50
rw0 wo_s wl0 50
xt bl blb wl15 wl14 wl13 wl12 wl11 wl10 wl9 wl8 wl7 wl6 wl5 wl4 wl3 wl2 wl1 wl0 pchb
+ enb3 enb2 enb1 enb0 vdd 0 col_tile
* bench write driver on BL
xwd bl wd 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
cbl bl 0 3f
cblb blb 0 3f
.control
tran 2p 15n
let half = {vdd} / 2
let dbl = v(blb) - v(bl)
meas tran twl when v(wl15)=half rise=2
meas tran tbl when dbl=0.12 rise=1 td=13.2n
let t_read_ps = (tbl - twl) * 1e12
print t_read_ps
.endc
.end
