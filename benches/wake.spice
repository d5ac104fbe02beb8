* suksleep wake bench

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
* their own charge. The step cap is 100 ps, not 50: the package's current peaks need that much
* (a 1 ns cap read the soft wake's peak 2.9 % low at fs; docs/design-notes.md, the macro benches'
* cost). gminfactor 2: dynamic gmin stepping found the sleep point at sf, -40 C only with steps
* of at most 2.
.option gmin=1e-15 klu bypass=1 gminfactor=2 chgtol=1e-15
.save i(lpkg) v(vdd) v(ready) v(xdut.rbl) v(xdut.xrep.vvdd)
.save v(vdd) v(xdut.vddp) v(xdut.xcol[0].vvdd) v(xdut.xcol[0].xc[1]_q) v(xdut.xcol[0].xc[0]_q)
+ v(xdut.xcol[0].vvdd) v(xdut.xcol[1].vvdd) v(xdut.xcol[2].vvdd) v(xdut.xcol[3].vvdd)
+ v(xdut.xcol[4].vvdd) v(xdut.xcol[5].vvdd) v(xdut.xcol[6].vvdd) v(xdut.xcol[7].vvdd)
+ v(xdut.xcol[8].vvdd) v(xdut.xcol[9].vvdd) v(xdut.xcol[10].vvdd) v(xdut.xcol[11].vvdd)
+ v(xdut.xcol[12].vvdd) v(xdut.xcol[13].vvdd) v(xdut.xcol[14].vvdd) v(xdut.xcol[15].vvdd)
+ v(xdut.bl[0]) v(xdut.bl[1]) v(xdut.bl[2]) v(xdut.bl[3]) v(xdut.bl[4]) v(xdut.bl[5])
+ v(xdut.bl[6]) v(xdut.bl[7]) v(xdut.bl[8]) v(xdut.bl[9]) v(xdut.bl[10]) v(xdut.bl[11])
+ v(xdut.bl[12]) v(xdut.bl[13]) v(xdut.bl[14]) v(xdut.bl[15])
+ v(xdut.blb[0]) v(xdut.blb[1]) v(xdut.blb[2]) v(xdut.blb[3]) v(xdut.blb[4]) v(xdut.blb[5])
+ v(xdut.blb[6]) v(xdut.blb[7]) v(xdut.blb[8]) v(xdut.blb[9]) v(xdut.blb[10]) v(xdut.blb[11])
+ v(xdut.blb[12]) v(xdut.blb[13]) v(xdut.blb[14]) v(xdut.blb[15])

.control
set noaskquit
let tper = 20e-9
let vh = vddc
* each transient and each linearize makes a new plot, whose vectors the next one does not
* see: the figures of the two runs are carried in variables
let run = 1
while run <= 2
  if run = 1
    let ncyc = 3
  else
    let ncyc = 6
  end
  let ce = vector(ncyc) * 0
  let we = vector(ncyc) * 0
  let ad = vector(ncyc) * 0
  let dd = vector(ncyc) * 0
  let sl = vector(ncyc) * 0
  let fa = vector(ncyc) * 0 + 2 - run
  source $ROOT/benches/lib/drive.ngs
  let tstop = (ncyc + 1) * tper
  if run = 1
    * the DC sleep operating point, judged by benches/lib/sleep_op.ngs: the transient halts 20 ps
    * in and resumes once the point is accepted, so the point is solved once. Gmin stepping first (gmin divided by
    * up to 2, then up to 10 a step), source stepping last, at every temperature: since the gated periphery has a DC level in
    * sleep (cells/sleep_hold.sch, periphery n-wells on VDDP; DR-16) gmin stepping finds the point
    * at 27 C and -40 C too, where it used to settle a refused mid-level solution
    stop when time > 2e-11
    option gminsteps=1
    let optry = 1
    tran 50p $&tstop 0 0.1n
    source $ROOT/benches/lib/sleep_op.ngs
    * second try, gmin stepping again with gmin divided by up to 10 a step (ngspice's default),
    * where a factor of 2 settled a refused mid-level point: ff, 1.98 V, -40 C; before source
    * stepping, whose failure prints errors that void a run (docs/design-notes.md)
    if $sleep_op_ok = 0
      option gminsteps=1 gminfactor=10
      let optry = 2
      tran 50p $&tstop 0 0.1n
      source $ROOT/benches/lib/sleep_op.ngs
    end
    if $sleep_op_ok = 0
      option gminsteps=0
      let optry = 3
      tran 50p $&tstop 0 0.1n
      source $ROOT/benches/lib/sleep_op.ngs
    end
    if $sleep_op_ok = 0
      echo "wake: no sleep operating point was found"
      quit 1
    end
    delete all
    resume
  else
    * again from the DC sleep operating point, by the method accepted above, judged the same way
    stop when time > 2e-11
    let optry = 4
    tran 50p $&tstop 0 0.1n
    source $ROOT/benches/lib/sleep_op.ngs
    if $sleep_op_ok = 0
      echo "wake: no sleep operating point was found for the second transient"
      quit 1
    end
    delete all
    resume
  end
  if length(time) < 2
    echo "wake: the transient did not run"
    quit 1
  end
  if run = 2
    linearize i(lpkg)
  else
    linearize i(lpkg) v(vdd) v("xdut.rbl") v("xdut.xrep.vvdd") v("xdut.xcol[0].vvdd") v("xdut.xcol[1].vvdd") v("xdut.xcol[2].vvdd") v("xdut.xcol[3].vvdd") v("xdut.xcol[4].vvdd") v("xdut.xcol[5].vvdd") v("xdut.xcol[6].vvdd") v("xdut.xcol[7].vvdd") v("xdut.xcol[8].vvdd") v("xdut.xcol[9].vvdd") v("xdut.xcol[10].vvdd") v("xdut.xcol[11].vvdd") v("xdut.xcol[12].vvdd") v("xdut.xcol[13].vvdd") v("xdut.xcol[14].vvdd") v("xdut.xcol[15].vvdd") v("xdut.bl[0]") v("xdut.blb[0]") v("xdut.bl[1]") v("xdut.blb[1]") v("xdut.bl[2]") v("xdut.blb[2]") v("xdut.bl[3]") v("xdut.blb[3]") v("xdut.bl[4]") v("xdut.blb[4]") v("xdut.bl[5]") v("xdut.blb[5]") v("xdut.bl[6]") v("xdut.blb[6]") v("xdut.bl[7]") v("xdut.blb[7]") v("xdut.bl[8]") v("xdut.blb[8]") v("xdut.bl[9]") v("xdut.blb[9]") v("xdut.bl[10]") v("xdut.blb[10]") v("xdut.bl[11]") v("xdut.blb[11]") v("xdut.bl[12]") v("xdut.blb[12]") v("xdut.bl[13]") v("xdut.blb[13]") v("xdut.bl[14]") v("xdut.blb[14]") v("xdut.bl[15]") v("xdut.blb[15]")
  end
  * the peak and read-ready below index the linearized plot as a 50 ps grid: check that it is
  * one (benches/lib/grid.ngs ends the run otherwise, DR-21)
  let tg = 50e-12
  let tend = tstop
  source $ROOT/benches/lib/grid.ngs
  * the wake's edge is tc(0) = tper; its window starts 0.5 ns before
  let i0 = floor((tper - 0.5e-9) / 50e-12)
  let ip = abs(i(lpkg))
  let i1 = length(ip) - 1
  let pk = vecmax(ip[i0,i1])
  if run = 1
    set peak_fast = "$&pk"
    let vs = v("xdut.xcol[15].vvdd")[0]
    set vvdd_start = "$&vs"
    * read-ready: the last time after the edge that any node lies more than 20 mV from VDD
    let dev = abs(v(vdd) - v("xdut.xrep.vvdd"))
    let d1 = abs(v(vdd) - v("xdut.rbl"))
    let dev = (dev + d1 + abs(dev - d1)) / 2
    let nodes = 2
    let c = 0
    while c < 16
      let d1 = abs(v(vdd) - v("xdut.xcol[$&c].vvdd"))
      let d2 = abs(v(vdd) - v("xdut.bl[$&c]"))
      let d3 = abs(v(vdd) - v("xdut.blb[$&c]"))
      let dev = (dev + d1 + abs(dev - d1)) / 2
      let dev = (dev + d2 + abs(dev - d2)) / 2
      let dev = (dev + d3 + abs(dev - d3)) / 2
      let nodes = nodes + 3
      let c = c + 1
    end
    set nodes_judged = "$&nodes"
    let ilast = -1
    let ix = i0
    while ix <= i1
      if dev[ix] > 0.02
        let ilast = ix
      end
      let ix = ix + 1
    end
    if ilast >= i1
      echo "wake: the fast wake did not settle within the run"
      quit 1
    end
    let tr = ((ilast + 1) * 50e-12 - tper) * 1e9
    set t_ready = "$&tr"
  else
    set peak_soft = "$&pk"
  end
  let run = run + 1
end
let peak_fast_ma = $peak_fast * 1000
let peak_soft_ma = $peak_soft * 1000
if peak_fast_ma <= 0
  echo "wake: no fast-wake current was seen"
  quit 1
end
let peak_ratio_pct = 100 * peak_soft_ma / peak_fast_ma
echo "vvdd_start_v = $vvdd_start"
echo "peak_fast_ma = $&peak_fast_ma"
echo "peak_soft_ma = $&peak_soft_ma"
echo "peak_ratio_pct = $&peak_ratio_pct"
echo "nodes_ready = $nodes_judged"
echo "t_ready_fast_ns = $t_ready"
.endc
.end
