* cell bench: one bit cell, active (header closed), read SNM butterfly, write margin, read current
* Supply: the bench's source {vdd} through the package (benches/package.spice; in DC its L is a
* short and its C open, so the 2 ohm R is what acts) to die VDD, then the real column header
* with every finger closed (EN_B = 0 through 50 ohm) to the cell's VVDD. WL = vdd through 50 ohm.
* Bit lines: precharged by a 50 ohm source at the precharge level, the bench's {vdd} (with the
* header closed VVDD sits within microvolts of it in DC); the real precharge cell is not used,
* because its long-L PMOS would let a DC read current pull the bit line down and flatter the SNM.
* Analyses (one mismatch sample = one run, the same cell throughout):
*   1. op, cell intact, Q = 1 by .nodeset, so QB = 0 discharges BLB's source: read current
*      i_read_ua, and t_bl120_ps, the time that current takes to pull 20 fF down 120 mV.
*   2. butterfly: Q forced by vfq through rfq (1 mohm) while rfqb is open (1e15 ohm), QB read;
*      then the other way round. suksleep.measure takes the smaller lobe (rsnm_mv).
*   3. write: both forcing resistors open; BL swept from vdd to 0 with BLB held at vdd, the cell
*      set to Q = 1 by .nodeset; then the nodeset turned over (alterparam ns = 0, reset: the same
*      mismatch draw) and BLB swept with BL held. The swept line's voltage at each flip; the
*      smaller side is wm_mv. Separate sweeps, because ngspice in HSPICE-compatible mode (as
*      signoff runs it) solves every DC sweep point afresh from the nodeset: one sweep that writes
*      and writes back loses the written state. Sweeping down, the flip is where the nodeset's
*      state ceases to exist, the fold; the plain mode's continuation gave the same figure at sf.
.include $ROOT/benches/package.spice
.csparam vddc = {vdd}
vsup vsrc 0 {vdd}

* header, all four fingers closed
ven en_s 0 0
ren en_s enb 50
xhdr vdd vvdd enb enb enb enb header

* the cell
vwl wl_s 0 {vdd}
rwl wl_s wl 50
xc bl blb wl vvdd vdd 0 bitcell

* bit lines, each from a source at vdd through 50 ohm, with an ammeter
vbl bl_s 0 {vdd}
vblb blb_s 0 {vdd}
vibl bl_s bl_m 0
viblb blb_s blb_m 0
rbl bl_m bl 50
rblb blb_m blb 50

* loop-breaking sources on the storage nodes, each behind a resistor that is 1 mohm when it
* forces and 1e15 ohm (open) when not
vfq fq 0 0
rfq fq xc.q 1e15
vfqb fqb 0 0
rfqb fqb xc.qb 1e15

.param ns = 1
.nodeset v(xc.q)={ns * vdd} v(xc.qb)={(1 - ns) * vdd}

.control
set wr_singlescale
set wr_vecnames
op
let i_read_ua = (abs(i(vibl)) + abs(i(viblb))) * 1e6
let t_bl120_ps = 20e-15 * 0.12 / (i_read_ua * 1e-6) * 1e12
print i_read_ua t_bl120_ps
alter rfq = 1e-3
dc vfq 0 $&vddc 5m
wrdata rsnm_q.dat v(xc.q) v(xc.qb)
alter rfq = 1e15
alter rfqb = 1e-3
dc vfqb 0 $&vddc 5m
wrdata rsnm_qb.dat v(xc.qb) v(xc.q)
alter rfqb = 1e15
dc vbl $&vddc 0 -2m
wrdata wm_l.dat v(bl) v(xc.q) v(xc.qb)
alterparam ns = 0
reset
dc vblb $&vddc 0 -2m
wrdata wm_r.dat v(blb) v(xc.qb) v(xc.q)
.endc
.end
