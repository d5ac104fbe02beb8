* suksleep power bench

.csparam vddc={vdd}

.include $ROOT/benches/package.spice
* col_tile and replica_col come extracted from their layout, in signoff's cells.spice
.include $ROOT/build/netlist/wake_seq.spice
.include $ROOT/build/netlist/ctrl.spice
.include $ROOT/build/netlist/row_decoder.spice
.include $ROOT/build/netlist/suksleep.spice
.include $ROOT/benches/sleep_checkerboard.spice
.include $ROOT/benches/lib/macro.spice

* solver settings
* chgtol 1e-15 C (default 1e-14): the sense amplifier's, the latch's and the logic's nodes hold a
* few femtocoulombs, and with the default their truncation error was judged against chgtol, not
* their own charge. With it the step needs no 50 ps cap: a 1 ns cap reads the figures of a
* tight run. reltol 3e-3: a mean current and a droop, which moved 0.2 to 1.3 % at tt and fs for
* half the iterations (docs/design-notes.md, the macro benches' cost). gminfactor 2: dynamic gmin
* stepping found the sleep point at sf, -40 C only with steps of at most 2.
.option gmin=1e-15 klu bypass=1 gminfactor=2 chgtol=1e-15 reltol=3e-3
.save i(vsup) v(vdd) v(xdut.vddp) v(xdut.xcol[0].xc[1]_q) v(xdut.xcol[0].xc[0]_q)
+ v(xdut.xcol[0].vvdd) v(xdut.xcol[1].vvdd) v(xdut.xcol[2].vvdd) v(xdut.xcol[3].vvdd)
+ v(xdut.xcol[4].vvdd) v(xdut.xcol[5].vvdd) v(xdut.xcol[6].vvdd) v(xdut.xcol[7].vvdd)
+ v(xdut.xcol[8].vvdd) v(xdut.xcol[9].vvdd) v(xdut.xcol[10].vvdd) v(xdut.xcol[11].vvdd)
+ v(xdut.xcol[12].vvdd) v(xdut.xcol[13].vvdd) v(xdut.xcol[14].vvdd) v(xdut.xcol[15].vvdd)

.control
set noaskquit
let tper = 20e-9
let vh = vddc
* 0 fast wake; 1-10 writes (odd) and reads (even), every address bit and data bit changing
let ncyc = 11
let ce = vector(ncyc) * 0 + 1
let we = vector(ncyc) * 0
let ad = vector(ncyc) * 0
let dd = vector(ncyc) * 0
let sl = vector(ncyc) * 0
let fa = vector(ncyc) * 0 + 1
let ce[0] = 0
let n = 1
while n < ncyc
  if n % 2 = 1
    let we[n] = 1
    let ad[n] = (21 * n) % 64
    let dd[n] = 5
    if n % 4 = 3
      let dd[n] = 10
    end
  else
    let ad[n] = (21 * n + 42) % 64
  end
  let n = n + 1
end
source $ROOT/benches/lib/drive.ngs
let tstop = (ncyc + 1) * tper
* the DC sleep operating point, judged by benches/lib/sleep_op.ngs: the transient halts 20 ps
* in and resumes once the point is accepted, so the point is solved once. Gmin stepping first (gmin divided by
* up to 2, then up to 10 a step), source stepping last, at every temperature: since the gated periphery has a DC level in
* sleep (cells/sleep_hold.sch, periphery n-wells on VDDP; DR-16) gmin stepping finds the point
* at 27 C and -40 C too, where it used to settle a refused mid-level solution
stop when time > 2e-11
option gminsteps=1
let optry = 1
tran 50p $&tstop 0 1n
source $ROOT/benches/lib/sleep_op.ngs
* second try, gmin stepping again with gmin divided by up to 10 a step (ngspice's default),
* where a factor of 2 settled a refused mid-level point: ff, 1.98 V, -40 C; before source
* stepping, whose failure prints errors that void a run (docs/design-notes.md)
if $sleep_op_ok = 0
  option gminsteps=1 gminfactor=10
  let optry = 2
  tran 50p $&tstop 0 1n
  source $ROOT/benches/lib/sleep_op.ngs
end
if $sleep_op_ok = 0
  option gminsteps=0
  let optry = 3
  tran 50p $&tstop 0 1n
  source $ROOT/benches/lib/sleep_op.ngs
end
if $sleep_op_ok = 0
  echo "power: no sleep operating point was found"
  quit 1
end
delete all
resume
if length(time) < 2
  echo "power: the transient did not run"
  quit 1
end
* the window's figures on the transient's own time points (benches/lib/mean.ngs; no grid is
* assumed, DR-21)
let ta = 2 * tper
let tb = 12 * tper
let xv = -i(vsup)
source $ROOT/benches/lib/mean.ngs
let i_supply_ua = xm * 1e6
let points = npw
let droop = 0
let c = 0
while c < 16
  let xv = v(vdd) - v("xdut.xcol[$&c].vvdd")
  source $ROOT/benches/lib/mean.ngs
  if xp > droop
    let droop = xp
  end
  let c = c + 1
end
let droop_mv = droop * 1000
echo "points = $&points"
echo "i_supply_ua = $&i_supply_ua"
echo "droop_mv = $&droop_mv"
.endc
.end
