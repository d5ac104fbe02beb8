* suksleep access bench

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
* tight run (docs/design-notes.md, the macro benches' cost). gminfactor 2: dynamic gmin stepping
* found the sleep point at sf, -40 C only with steps of at most 2.
.option gmin=1e-15 klu bypass=1 gminfactor=2 chgtol=1e-15
.save v(xdut.do[3]) v(xdut.do[2]) v(xdut.do[1]) v(xdut.do[0]) v(xdut.rbl) v(xdut.wlen)
.save v(q3) v(q2) v(q1) v(q0) v(clk) v(vdd) v(xdut.sae) v(xdut.wl[15]) v(xdut.bl[15]) v(xdut.blb[15]) v(xdut.xcol[15].vvdd)
.save v(vdd) v(xdut.vddp) v(xdut.xcol[0].vvdd) v(xdut.xcol[0].xc[1]_q) v(xdut.xcol[0].xc[0]_q)
.save v(xdut.pch_b) v(xdut.sbl[3]) v(xdut.sblb[3]) v(xdut.xsa[3].sa) v(xdut.xsa[3].sab) v(xdut.xsa[3].t) v(xdut.xsa[3].lb)

.control
set noaskquit
let tper = 20e-9
let vh = vddc
let w8 = vector(4)
let w8[0] = 1
let w8[1] = 2
let w8[2] = 4
let w8[3] = 8
set acc_errors = 0
set acc_reads = 0
set acc_bits = 0
set acc_expected = 0
let run = 1

* far row and far column: 0 fast wake; 1 write 63 = 1111; 2 write 0 = 0000; 3 read 0;
* 4 read 63 (Q rises); 5 write 63 = 0000; 6 read 63 (Q falls)
let ncyc = 7
let ce = vector(ncyc) * 0 + 1
let we = vector(ncyc) * 0
let ad = vector(ncyc) * 0
let dd = vector(ncyc) * 0
let sl = vector(ncyc) * 0
let fa = vector(ncyc) * 0 + 1
let ex = vector(ncyc) * 0 - 1
let ce[0] = 0
let we[1] = 1
let ad[1] = 63
let dd[1] = 15
let we[2] = 1
let ad[2] = 0
let ad[3] = 0
let ex[3] = 0
let ad[4] = 63
let ex[4] = 15
let we[5] = 1
let ad[5] = 63
let ad[6] = 63
let ex[6] = 0
source $ROOT/benches/lib/drive.ngs
let tstop = (ncyc + 1) * tper + 1e-9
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
  echo "access: no sleep operating point was found"
  quit 1
end
delete all
resume
if length(time) < 2
  echo "access: the transient did not run"
  quit 1
end
let rb0 = 0
let rb1 = ncyc
source $ROOT/benches/lib/readback.ngs
let reads = $acc_reads
if reads <> 3
  echo "access: $&reads reads compared of 3"
  quit 1
end
* every figure below is read on the transient's own time points (benches/lib/cross.ngs and
* at.ngs interpolate between them; no grid is assumed, DR-21)
let lv = vh / 2

* clock to Q: cycle 4 rising, cycle 6 falling
let tacc = 0
let found = 0
let cyc = 4
let dir = 1
while cyc <= 6
  let t0 = (cyc + 1) * tper
  let k = 0
  while k < 4
    if k = 0
      let xv = v(q0)
    end
    if k = 1
      let xv = v(q1)
    end
    if k = 2
      let xv = v(q2)
    end
    if k = 3
      let xv = v(q3)
    end
    source $ROOT/benches/lib/cross.ngs
    if tx < 0
      echo "access: Q$&k never crossed after the edge of cycle $&cyc"
      quit 1
    end
    if tx - t0 > tacc
      let tacc = tx - t0
    end
    let found = found + 1
    let k = k + 1
  end
  let cyc = cyc + 2
  let dir = -1
end

* at SAE's rise in each read (cycles 3, 4, 6): the far column's bit-line difference (reads of
* cycles 4 and 6, the far row), and whether any sense amplifier's DO had already moved more
* than a tenth of the supply since the clock edge (DR-14: the decision belongs to SAE)
let bld = 10
let early = 0
let nsae = 0
let cyc = 3
while cyc <= 6
  if cyc <> 5
    let t0 = (cyc + 1) * tper
    let xv = v("xdut.sae")
    let dir = 1
    source $ROOT/benches/lib/cross.ngs
    if tx < 0
      echo "access: SAE never rose in cycle $&cyc"
      quit 1
    end
    let tsae = tx
    let nsae = nsae + 1
    if cyc > 3
      let ih = 1
      let ts = tsae
      let xv = v("xdut.bl[15]") - v("xdut.blb[15]")
      source $ROOT/benches/lib/at.ngs
      if abs(xs) < bld
        let bld = abs(xs)
      end
    end
    let moved = 0
    let k = 0
    while k < 4
      if k = 0
        let xv = v("xdut.do[0]")
      end
      if k = 1
        let xv = v("xdut.do[1]")
      end
      if k = 2
        let xv = v("xdut.do[2]")
      end
      if k = 3
        let xv = v("xdut.do[3]")
      end
      let ih = 1
      let ts = t0
      source $ROOT/benches/lib/at.ngs
      let xd0 = xs
      let ts = tsae
      source $ROOT/benches/lib/at.ngs
      if abs(xs - xd0) > vh / 10
        let moved = 1
      end
      let k = k + 1
    end
    let early = early + moved
  end
  let cyc = cyc + 1
end

* the far pair's swing as word line 15 falls, reads of cycles 4 and 6 (reported: DR-15), and
* the word line's longest time high between its half-supply crossings (for the pass gates' duty)
let swing = 10
let nwf = 0
let wlhigh = 0
let cyc = 4
while cyc <= 6
  let t0 = (cyc + 1) * tper
  let xv = v("xdut.wl[15]")
  let dir = 1
  source $ROOT/benches/lib/cross.ngs
  if tx < 0
    echo "access: word line 15 never rose in cycle $&cyc"
    quit 1
  end
  let t0 = tx
  let dir = -1
  source $ROOT/benches/lib/cross.ngs
  if tx < 0
    echo "access: word line 15 never fell in cycle $&cyc"
    quit 1
  end
  if tx - t0 > wlhigh
    let wlhigh = tx - t0
  end
  let ih = 1
  let ts = tx
  let xv = v("xdut.bl[15]") - v("xdut.blb[15]")
  source $ROOT/benches/lib/at.ngs
  if abs(xs) < swing
    let swing = abs(xs)
  end
  let nwf = nwf + 1
  let cyc = cyc + 2
end

* VVDD of the far column when word line 15 rises, accesses of cycles 1, 4, 5, 6: die VDD less
* VVDD, the largest of the four, signed (negative where VVDD stands above the die's VDD in all
* four, the die's VDD having dipped with the access's current through the package)
let drop = -10
let nwl = 0
let cyc = 1
while cyc <= 6
  if cyc <> 2
    if cyc <> 3
      let t0 = (cyc + 1) * tper
      let xv = v("xdut.wl[15]")
      let dir = 1
      source $ROOT/benches/lib/cross.ngs
      if tx < 0
        echo "access: word line 15 never rose in cycle $&cyc"
        quit 1
      end
      let ih = 1
      let ts = tx
      let xv = v(vdd) - v("xdut.xcol[15].vvdd")
      source $ROOT/benches/lib/at.ngs
      if xs > drop
        let drop = xs
      end
      let nwl = nwl + 1
    end
  end
  let cyc = cyc + 1
end

let t_access_ns = tacc * 1e9
let bl_diff_mv = bld * 1000
let vvdd_wl_drop_mv = drop * 1000
echo "edges_timed = $&found"
echo "t_access_ns = $&t_access_ns"
echo "bl_diff_mv = $&bl_diff_mv"
echo "wl_rises = $&nwl"
echo "vvdd_wl_drop_mv = $&vvdd_wl_drop_mv"
let far_swing_wl_fall_mv = swing * 1000
echo "sae_rises = $&nsae"
echo "do_before_sae = $&early"
echo "wl_falls = $&nwf"
echo "far_swing_wl_fall_mv = $&far_swing_wl_fall_mv"
let wl_high_ns = wlhigh * 1e9
echo "wl_high_ns = $&wl_high_ns"
echo "errors = $acc_errors"
echo "reads = $acc_reads"
.endc
.end
