* suksleep standby bench: the macro asleep (headers and the periphery header open), clock
* stopped, from the DC sleep operating point holding a checkerboard (DR-5), reset released.
* Prints, as means over 20 to 60 ns of a transient (idle current is taken from a transient,
* never from an operating point alone): i_standby_ua (the supply current from the bench's
* source) and its split (DR-18): i_array_ua (through the 17 columns' headers and retention
* clamps into their VVDD), i_peri_ua (through the periphery header into VDDP) and i_aon_ua (the
* rest: the always-on cells, the sleep pull-downs' gates, every junction to a VDD n-well);
* vvdd_clamp_v (the far column's VVDD), vddp_v and points (the time points inside the window).

.csparam vddc={vdd}

.include $ROOT/benches/package.spice
* col_tile and replica_col come extracted from their layout, in signoff's cells.spice
.include $ROOT/build/netlist/wake_seq.spice
.include $ROOT/build/netlist/ctrl.spice
.include $ROOT/build/netlist/row_decoder.spice
.include $ROOT/build/netlist/suksleep.spice
.include $ROOT/benches/sleep_checkerboard.spice
.include $ROOT/benches/lib/macro.spice

* The split (DR-18). ngspice cannot name a device current inside the column instances
* (xdut.xcol[k]: the brackets end the name in .save and @-expressions), so the supply branches
* are instantiated again here, each at the macro's own node voltages: E sources copy VDD,
* EN_B[3:0], ENP_B, ENPM_B, each column's VVDD and VDDP (they sense and draw nothing from the macro),
* and the copies of the header and clamp cells draw from their own copies of VDD, whose
* currents are the branches' (same cells, corner and temperature; the standby bench runs
* without mismatch samples).
Evdda rvdda 0 vdd 0 1
Evddp rvddp 0 vdd 0 1
Een0 ren0 0 xdut.en_b[0] 0 1
Een1 ren1 0 xdut.en_b[1] 0 1
Een2 ren2 0 xdut.en_b[2] 0 1
Een3 ren3 0 xdut.en_b[3] 0 1
Eenp renp 0 xdut.enp_b 0 1
Eenpm renpm 0 xdut.enpm_b 0 1
Evv0 rvv0 0 xdut.xcol[0].vvdd 0 1
xrh0 rvdda rvv0 ren3 ren2 ren1 ren0 header
xrc0 rvdda rvv0 clamp
Evv1 rvv1 0 xdut.xcol[1].vvdd 0 1
xrh1 rvdda rvv1 ren3 ren2 ren1 ren0 header
xrc1 rvdda rvv1 clamp
Evv2 rvv2 0 xdut.xcol[2].vvdd 0 1
xrh2 rvdda rvv2 ren3 ren2 ren1 ren0 header
xrc2 rvdda rvv2 clamp
Evv3 rvv3 0 xdut.xcol[3].vvdd 0 1
xrh3 rvdda rvv3 ren3 ren2 ren1 ren0 header
xrc3 rvdda rvv3 clamp
Evv4 rvv4 0 xdut.xcol[4].vvdd 0 1
xrh4 rvdda rvv4 ren3 ren2 ren1 ren0 header
xrc4 rvdda rvv4 clamp
Evv5 rvv5 0 xdut.xcol[5].vvdd 0 1
xrh5 rvdda rvv5 ren3 ren2 ren1 ren0 header
xrc5 rvdda rvv5 clamp
Evv6 rvv6 0 xdut.xcol[6].vvdd 0 1
xrh6 rvdda rvv6 ren3 ren2 ren1 ren0 header
xrc6 rvdda rvv6 clamp
Evv7 rvv7 0 xdut.xcol[7].vvdd 0 1
xrh7 rvdda rvv7 ren3 ren2 ren1 ren0 header
xrc7 rvdda rvv7 clamp
Evv8 rvv8 0 xdut.xcol[8].vvdd 0 1
xrh8 rvdda rvv8 ren3 ren2 ren1 ren0 header
xrc8 rvdda rvv8 clamp
Evv9 rvv9 0 xdut.xcol[9].vvdd 0 1
xrh9 rvdda rvv9 ren3 ren2 ren1 ren0 header
xrc9 rvdda rvv9 clamp
Evv10 rvv10 0 xdut.xcol[10].vvdd 0 1
xrh10 rvdda rvv10 ren3 ren2 ren1 ren0 header
xrc10 rvdda rvv10 clamp
Evv11 rvv11 0 xdut.xcol[11].vvdd 0 1
xrh11 rvdda rvv11 ren3 ren2 ren1 ren0 header
xrc11 rvdda rvv11 clamp
Evv12 rvv12 0 xdut.xcol[12].vvdd 0 1
xrh12 rvdda rvv12 ren3 ren2 ren1 ren0 header
xrc12 rvdda rvv12 clamp
Evv13 rvv13 0 xdut.xcol[13].vvdd 0 1
xrh13 rvdda rvv13 ren3 ren2 ren1 ren0 header
xrc13 rvdda rvv13 clamp
Evv14 rvv14 0 xdut.xcol[14].vvdd 0 1
xrh14 rvdda rvv14 ren3 ren2 ren1 ren0 header
xrc14 rvdda rvv14 clamp
Evv15 rvv15 0 xdut.xcol[15].vvdd 0 1
xrh15 rvdda rvv15 ren3 ren2 ren1 ren0 header
xrc15 rvdda rvv15 clamp
Evvr rvvr 0 xdut.xrep.vvdd 0 1
xrhr rvdda rvvr ren3 ren2 ren1 ren0 header
xrcr rvdda rvvr clamp
Evp rvp 0 xdut.vddp 0 1
xrp rvddp rvp renp renpm per_hdr

* gminfactor 2 (default 10): dynamic gmin stepping divides gmin by at most 2 a step; with the
* default it failed at sf, -40 C (the sleep point's cells and clamps conduct femtoamperes there)
* and found the point with 2 (docs/design-notes.md: the sleep state at -40 C)
.option gmin=1e-15 klu bypass=1 gminfactor=2
.save i(vsup) i(evdda) i(evddp) v(vdd) v(xdut.xcol[15].vvdd) v(xdut.vddp)
.save v(vdd) v(xdut.vddp) v(xdut.xcol[0].vvdd) v(xdut.xcol[0].xc[1]_q) v(xdut.xcol[0].xc[0]_q)

.control
set noaskquit
let vh = vddc
* clock stopped low; SLEEP held high; everything else idle (the sources' defaults)
alter @vclk[pulse] = [ 0 0 1e-6 1e-10 1e-10 1e-6 2e-6 ]
* the DC sleep operating point, judged by benches/lib/sleep_op.ngs: the transient halts 20 ps
* in and resumes once the point is accepted, so the point is solved once. Gmin stepping first (gmin divided by
* up to 2, then up to 10 a step), source stepping last, at every temperature: since the gated periphery has a DC level in
* sleep (cells/sleep_hold.sch, periphery n-wells on VDDP; DR-16) gmin stepping finds the point
* at 27 C and -40 C too, where it used to settle a refused mid-level solution
stop when time > 2e-11
option gminsteps=1
let optry = 1
tran 50p 60n
source $ROOT/benches/lib/sleep_op.ngs
* second try, gmin stepping again with gmin divided by up to 10 a step (ngspice's default),
* where a factor of 2 settled a refused mid-level point: ff, 1.98 V, -40 C; before source
* stepping, whose failure prints errors that void a run (docs/design-notes.md)
if $sleep_op_ok = 0
  option gminsteps=1 gminfactor=10
  let optry = 2
  tran 50p 60n
  source $ROOT/benches/lib/sleep_op.ngs
end
if $sleep_op_ok = 0
  option gminsteps=0
  let optry = 3
  tran 50p 60n
  source $ROOT/benches/lib/sleep_op.ngs
end
if $sleep_op_ok = 0
  echo "standby: no sleep operating point was found"
  quit 1
end
delete all
resume
if length(time) < 2
  echo "standby: the transient did not run"
  quit 1
end
* the window's means on the transient's own time points (benches/lib/mean.ngs; no grid is
* assumed, DR-21): 20 ns to the end, after the start's settling
let ta = 20e-9
let tb = 60e-9
let xv = -i(vsup)
source $ROOT/benches/lib/mean.ngs
let i_standby_ua = xm * 1e6
let points = npw
let xv = -i(evdda)
source $ROOT/benches/lib/mean.ngs
let i_array_ua = xm * 1e6
let xv = -i(evddp)
source $ROOT/benches/lib/mean.ngs
let i_peri_ua = xm * 1e6
let i_aon_ua = i_standby_ua - i_array_ua - i_peri_ua
let i1 = length(time) - 1
let vvdd_clamp_v = v("xdut.xcol[15].vvdd")[i1]
let vddp_v = v("xdut.vddp")[i1]
echo "points = $&points"
echo "i_standby_ua = $&i_standby_ua"
echo "i_array_ua = $&i_array_ua"
echo "i_peri_ua = $&i_peri_ua"
echo "i_aon_ua = $&i_aon_ua"
echo "vvdd_clamp_v = $&vvdd_clamp_v"
echo "vddp_v = $&vddp_v"
.endc
.end
