* cell bench: one bit cell, active (header closed), read SNM butterfly, write margin, read current
* The circuit (package, header, cell, bit lines, loop-breaking sources) is benches/lib/cell_fixture.spice,
* which the model's bench (suksleep/model.py) includes too.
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
.include $ROOT/benches/lib/cell_fixture.spice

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
