* hold bench: one column tile asleep, its clamped virtual supply, and the hold SNM there
* The tile asleep with its load, its .ic and its options are in benches/lib/hold_tile.spice, which
* the hold_gmin bench includes too.
* Operating point (DR-6): gmin 1e-15, each cell's low storage node held by .ic (even rows hold 1)
* while a 20 ps transient solves it (gmin stepping, then source stepping); the least |Q - QB| over
* the 16 cells, over VVDD_clamp (min_qqb_ratio). A fall-back to a transient operating point voids
* the run (suksleep.measure hold reads run.log for it). Whether VVDD_clamp rests on gmin (the same
* point again at gmin 1e-14, gmin_shift_mv) is the hold_gmin bench's, which the one row that reads
* it runs at tt alone.
* At -40 C the cells, header and clamp leak femtoamperes and VVDD_clamp does rest on gmin: at tt,
* 1.62 V it read 1.240, 1.276, 1.286, 1.287 V at gmin 1e-15, 1e-16, 1e-17, 1e-18. Below 1e-16
* the direct solve fails for some mismatch samples at ss, -40 C (all five tried failed at 1e-17
* and 1e-18, even with itl1 = 2000 and nodesets on VVDD, the bit lines and VDDP), and at 1e-16
* source stepping failed for one sample in four at ss, -40 C (the transient fall-back left the
* tile metastable at VVDD 0.91 V) where 1e-15 converged. So 1e-15: the cold VVDD_clamp reads
* about 50 to 90 mV low (a lower supply, so the hold SNM there errs on the safe side), and the
* hold_gmin row stays open at -40 C. At 125 C the shift is tens of microvolts (0.13 mV at most
* in five samples at ss).
* Hold SNM: one more bit cell, xh, its VVDD and bit lines from 50 ohm sources set to the
* VVDD_clamp just found, its n-well on die VDD, WL = 0; a butterfly with loop-breaking sources
* as in the cell bench; suksleep.measure takes the smaller lobe (hsnm_mv). Its leakage at that
* supply, VVDD pin and both bit lines (what the clamp supplies in sleep), is cell_leak_na, with
* that cell's |Q - QB| over its supply beside it (leak_qqb_ratio: near 1 when it holds a state).
* The butterfly's curves are slow ramps in a transient (below), 101 points 12.5 mV apart at
* 1.25 V: a DC sweep in 20 mV steps met every point at -40 C with gmin stepping (about 100 s a
* sample at ff, -40 C; the ramp takes about 6 s).
.include $ROOT/benches/lib/hold_tile.spice

* the hold-SNM cell, at a supply set to VVDD_clamp from the operating point
vhold vh_s 0 1.1
vihv vh_s vh_m 0
rhv vh_m vvh 50
vhbl vh_s hbl_m 0
rhbl hbl_m hbl 50
vhblb vh_s hblb_m 0
rhblb hblb_m hblb 50
rhwl z_s hwl 50
xh hbl hblb hwl vvh vdd 0 bitcell
vfq fq 0 PWL(0 0 1 0)
rfq fq xh.q 1e15
vfqb fqb 0 PWL(0 0 1 0)
rfqb fqb xh.qb 1e15

* pins for the butterfly ramps only: once VVDD_clamp is known, the tile's VVDD and VDDP, whose
* levels rest on femtoamperes at -40 C, are held at their values at the gmin 1e-15 point (1e25 ohm
* during the operating points, 1 ohm during the ramps), so that each time point converges quickly
vpinv pinv_s 0 1.1
rpinv pinv_s xt.vvdd 1e25
vpinp pinp_s 0 0
rpinp pinp_s vddp 1e25

.nodeset v(xh.q)=1 v(xh.qb)=0
.control
set wr_singlescale
set wr_vecnames
* the tile's operating point: a 20 ps transient (so that .ic holds the cells), by gmin stepping,
* then source stepping in 40 steps if that fails, before ngspice's transient fall-back (which
* voids the run): with source stepping alone (dynamic steps) 2 of 200 samples at ss, -40 C
* fell back; both converged by either method here, to the same VVDD_clamp within 0.2 mV, with
* every cell held (.ic survives gmin stepping, where a nodeset did not)
option gminsteps=1 srcsteps=40
tran 10p 20p
let vc = v(xt.vvdd)[0]
source $ROOT/benches/lib/tile_qqb.ngs
set vcs = "$&vc"
set qqbs = "$&qqb"
let vvdd_clamp_v = $vcs
let min_qqb_ratio = $qqbs / $vcs
print vvdd_clamp_v min_qqb_ratio
alter vhold = $vcs
alter vpinv = $vcs
let vp = v(vddp)[0]
set vps = "$&vp"
alter vpinp = $vps
op
let cell_leak_na = (i(vihv) + i(vhbl) + i(vhblb)) * 1e9
let leak_qqb_ratio = abs(v(xh.q) - v(xh.qb)) / $vcs
print cell_leak_na leak_qqb_ratio
* the butterfly: one node of xh forced along a ramp from 0 to VVDD_clamp in 1 ms, a transient
* from its operating point (the tile pinned), so that each point starts from the last. Slow
* enough to be static: a 1 us ramp read 522 mV where a DC sweep in 5 mV steps read 448 mV (ff,
* -40 C, sample 1; the inverters carry nanoamperes near their trip point there), the 1 ms ramp
* 448.3 mV. linearize gives 101 points on the 10 us grid, checked by benches/lib/grid.ngs
* (a linearize that made nothing ends the run, DR-21; tg and tend are set in each new plot).
option gminsteps=1
alter rpinv = 1
alter rpinp = 1
alter rfq = 1e-3
alter @vfq[pwl] = [ 0 0 1e-3 $vcs ]
tran 10u 1m 0 10u
linearize v(xh.q) v(xh.qb)
let tg = 10e-6
let tend = 1e-3
source $ROOT/benches/lib/grid.ngs
wrdata hsnm_q.dat v(xh.q) v(xh.qb)
alter rfq = 1e15
alter rfqb = 1e-3
alter @vfqb[pwl] = [ 0 0 1e-3 $vcs ]
tran 10u 1m 0 10u
linearize v(xh.qb) v(xh.q)
let tg = 10e-6
let tend = 1e-3
source $ROOT/benches/lib/grid.ngs
wrdata hsnm_qb.dat v(xh.qb) v(xh.q)
.endc
.end
