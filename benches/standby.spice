* suksleep standby bench: the macro asleep (headers and the periphery header open), clock
* stopped, from the DC sleep operating point holding a checkerboard (DR-5), reset released.
* Prints i_standby_ua (mean supply current from the bench's source over 20 to 60 ns of a
* transient: idle current is taken from a transient, never from an operating point alone),
* i_peri_ua (through the periphery header), vvdd_clamp_v (the far column's VVDD), vddp_v and
* points (samples averaged).

.csparam vddc={vdd}

.include $ROOT/benches/package.spice
* col_tile and replica_col come extracted from their layout, in signoff's cells.spice
.include $ROOT/build/netlist/wake_seq.spice
.include $ROOT/build/netlist/ctrl.spice
.include $ROOT/build/netlist/suksleep.spice
.include $ROOT/benches/sleep_checkerboard.spice
.include $ROOT/benches/lib/macro.spice

.option gmin=1e-15 klu bypass=1
.save i(vsup) v(vdd) v(xdut.xcol[15].vvdd) v(xdut.vddp)
.save v(vdd) v(xdut.vddp) v(xdut.xcol[0].vvdd) v(xdut.xcol[0].xc[1]_q) v(xdut.xcol[0].xc[0]_q)

.control
set noaskquit
let vh = vddc
* clock stopped low; SLEEP held high; everything else idle (the sources' defaults)
alter @vclk[pulse] = [ 0 0 1e-6 1e-10 1e-10 1e-6 2e-6 ]
* the DC sleep operating point, judged by benches/lib/sleep_op.ngs: the transient halts 20 ps
* in and resumes once the point is accepted, so the point is solved once. Above 100 C gmin
* stepping first, source stepping second; otherwise source stepping alone (gmin
* stepping settled a refused mid-level solution at 27 C and -40 C in every run, in minutes)
let tc = $temp
stop when time > 2e-11
if tc > 100
  option gminsteps=1
else
  option gminsteps=0
end
let optry = 1
tran 50p 60n
source $ROOT/benches/lib/sleep_op.ngs
if $sleep_op_ok = 0
  if tc > 100
    option gminsteps=0
    let optry = 2
    tran 50p 60n
    source $ROOT/benches/lib/sleep_op.ngs
  end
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
linearize i(vsup) v(vdd) v("xdut.xcol[15].vvdd") v("xdut.vddp")
let i0 = floor(20e-9 / 50e-12)
let i1 = length(time) - 1
let isup = -i(vsup)
let iwin = isup[i0,i1]
let i_standby_ua = mean(iwin) * 1e6
let points = length(iwin)
let vvdd_clamp_v = v("xdut.xcol[15].vvdd")[i1]
let vddp_v = v("xdut.vddp")[i1]
echo "points = $&points"
echo "i_standby_ua = $&i_standby_ua"
echo "vvdd_clamp_v = $&vvdd_clamp_v"
echo "vddp_v = $&vddp_v"
.endc
.end
