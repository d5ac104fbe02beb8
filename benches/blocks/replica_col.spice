* replica_col block bench: the replica bit line's fall through the replica column alone, as
* signoff extracts it from the layout.
* Every input comes from {vdd} through 50 ohm with 100 ps edges; the supply is a source.
* EN_B[3:0] low (all header fingers on); WL[15:0] held low (they only pass through).
*   0-1 ns    PCH_B low: RBL precharges to the replica's VVDD
*   1.5 ns    RWL rises: the four replica cells pull RBL down; it falls with RWL at 3 ns
* Load: RBL carries 2 fF, ctrl's receiver (its next stage).
* Prints t_rbl_ps, from RWL at half supply to RBL at half supply (where ctrl's receiver trips),
* and rbl_idle_mv, how far RBL has fallen below its level at 1 ns by RWL's rise (the dummies,
* word lines on VSS, must not pull it).
.include $ROOT/build/netlist/replica_col.spice
vsup vdd 0 {vdd}
vpch pch_s 0 pwl(0 0 1n 0 1.1n {vdd})
vrwl rwl_s 0 pwl(0 0 1.5n 0 1.6n {vdd} 3n {vdd} 3.1n 0)
rpch pch_s pchb 50
rrwl rwl_s rwl 50
ren3 enb3 0 50
ren2 enb2 0 50
ren1 enb1 0 50
ren0 enb0 0 50
rw15 wl15 0 50
rw14 wl14 0 50
rw13 wl13 0 50
rw12 wl12 0 50
rw11 wl11 0 50
rw10 wl10 0 50
rw9 wl9 0 50
rw8 wl8 0 50
rw7 wl7 0 50
rw6 wl6 0 50
rw5 wl5 0 50
rw4 wl4 0 50
rw3 wl3 0 50
rw2 wl2 0 50
rw1 wl1 0 50
rw0 wl0 0 50
xr rbl rwl wl15 wl14 wl13 wl12 wl11 wl10 wl9 wl8 wl7 wl6 wl5 wl4 wl3 wl2 wl1 wl0 pchb
+ enb3 enb2 enb1 enb0 vdd 0 replica_col
crbl rbl 0 2f
.control
tran 2p 3.5n
let half = {vdd} / 2
meas tran trwl when v(rwl)=half rise=1
meas tran trbl when v(rbl)=half fall=1
meas tran vpre find v(rbl) at=1n
meas tran vidle find v(rbl) at=1.5n
let t_rbl_ps = (trbl - trwl) * 1e12
let rbl_idle_mv = (vpre - vidle) * 1e3
print t_rbl_ps rbl_idle_mv
.endc
.end
