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
.save v(xdut.en[1])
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
  if run = 1
    * EN[1]'s and READY's rises after the wake's edge (50 % of the supply), on the transient's own
    * time points: EN[1] (finger line 1's and, through ENPM_B, the main periphery header's) is
    * the time origin of the hdr_drv bench's t_vddp_up_ns, and READY the edge by which that row
    * wants VDDP up (signoff/parts/periphery.toml, hdr_vddp_up)
    let t0 = tper
    let lv = vh / 2
    let dir = 1
    let xv = v("xdut.en[1]")
    source $ROOT/benches/lib/cross.ngs
    if tx < 0
      echo "wake: EN[1] never rose after the wake's edge"
      quit 1
    end
    let te = (tx - tper) * 1e9
    set t_en1 = "$&te"
    let xv = v(ready)
    source $ROOT/benches/lib/cross.ngs
    if tx < 0
      echo "wake: READY never rose after the wake's edge"
      quit 1
    end
    let te = (tx - tper) * 1e9
    set t_ready_out = "$&te"
  end
  if run = 2
    linearize i(lpkg)
  else
    linearize i(lpkg) v(vdd) v("xdut.vddp") v("xdut.rbl") v("xdut.xrep.vvdd") v("xdut.xcol[0].vvdd") v("xdut.xcol[1].vvdd") v("xdut.xcol[2].vvdd") v("xdut.xcol[3].vvdd") v("xdut.xcol[4].vvdd") v("xdut.xcol[5].vvdd") v("xdut.xcol[6].vvdd") v("xdut.xcol[7].vvdd") v("xdut.xcol[8].vvdd") v("xdut.xcol[9].vvdd") v("xdut.xcol[10].vvdd") v("xdut.xcol[11].vvdd") v("xdut.xcol[12].vvdd") v("xdut.xcol[13].vvdd") v("xdut.xcol[14].vvdd") v("xdut.xcol[15].vvdd") v("xdut.bl[0]") v("xdut.blb[0]") v("xdut.bl[1]") v("xdut.blb[1]") v("xdut.bl[2]") v("xdut.blb[2]") v("xdut.bl[3]") v("xdut.blb[3]") v("xdut.bl[4]") v("xdut.blb[4]") v("xdut.bl[5]") v("xdut.blb[5]") v("xdut.bl[6]") v("xdut.blb[6]") v("xdut.bl[7]") v("xdut.blb[7]") v("xdut.bl[8]") v("xdut.blb[8]") v("xdut.bl[9]") v("xdut.blb[9]") v("xdut.bl[10]") v("xdut.blb[10]") v("xdut.bl[11]") v("xdut.blb[11]") v("xdut.bl[12]") v("xdut.blb[12]") v("xdut.bl[13]") v("xdut.blb[13]") v("xdut.bl[14]") v("xdut.blb[14]") v("xdut.bl[15]") v("xdut.blb[15]")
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
    * read-ready: the last time after the edge that any judged node lies more than 20 mV from
    * VDD, for each group of nodes and for all of them. Groups: 0, the columns' and the replica's
    * VVDD (17); 1, the bit lines and RBL (33); 2, VDDP, the gated periphery's supply (DR-35).
    * Each group's deviation is its nodes' largest, max(a, b) = (a + b + abs(a - b)) / 2.
    * VDDP is judged only until the clock's falling edge half a cycle after the wake's, the edge
    * that raises READY: from that edge on, ctrl's clock buffers on VDDP pull it 20 to 24 mV below
    * VDD for about 50 ps at every clock edge (tt, no access), the periphery at work and within
    * per_hdr's 50 mV droop budget, not the wake. VDDP still away at that edge prints 999.
    let dv0 = abs(v(vdd) - v("xdut.xrep.vvdd"))
    let dv1 = abs(v(vdd) - v("xdut.rbl"))
    let dv2 = abs(v(vdd) - v("xdut.vddp"))
    let nodes = 3
    let c = 0
    while c < 16
      let d1 = abs(v(vdd) - v("xdut.xcol[$&c].vvdd"))
      let d2 = abs(v(vdd) - v("xdut.bl[$&c]"))
      let d3 = abs(v(vdd) - v("xdut.blb[$&c]"))
      let dv0 = (dv0 + d1 + abs(dv0 - d1)) / 2
      let dv1 = (dv1 + d2 + abs(dv1 - d2)) / 2
      let dv1 = (dv1 + d3 + abs(dv1 - d3)) / 2
      let nodes = nodes + 3
      let c = c + 1
    end
    set nodes_judged = "$&nodes"
    * each group's last grid point more than 20 mV away; every group starts away (the sleep
    * point: VVDD, bit lines and RBL at the clamp level, VDDP near 0 V), so a group that never is
    * shows a run that did not start asleep, and VVDD or a bit line still away at the run's end
    * did not settle
    let gl = vector(3)
    let ifall = floor(1.5 * tper / 50e-12 + 0.5)
    let g = 0
    while g < 3
      let iend = i1
      * a group whose vector failed to form leaves dev at this one value, which settle.ngs
      * refuses (its length is not time's), rather than the previous group's vector
      let dev = -1
      if g = 0
        let dev = dv0
      end
      if g = 1
        let dev = dv1
      end
      if g = 2
        let dev = dv2
        let iend = ifall
      end
      let lim = 0.02
      source $ROOT/benches/lib/settle.ngs
      if ilast < i0
        echo "wake: group $&g of the ready nodes was within 20 mV of VDD at the wake's edge"
        quit 1
      end
      if g < 2
        if ilast >= i1
          echo "wake: the fast wake did not settle within the run (group $&g of the ready nodes)"
          quit 1
        end
      end
      let gl[g] = ilast
      let g = g + 1
    end
    let tr = ((gl[0] + 1) * 50e-12 - tper) * 1e9
    set t_ready_vvdd = "$&tr"
    let tr = ((gl[1] + 1) * 50e-12 - tper) * 1e9
    set t_ready_bl = "$&tr"
    let tr = ((vecmax(gl) + 1) * 50e-12 - tper) * 1e9
    set t_ready = "$&tr"
    if gl[2] >= ifall
      echo "wake: VDDP was not within 20 mV of VDD by the falling edge that raises READY"
      set t_ready_vddp = "999"
      set t_ready = "999"
    else
      let tr = ((gl[2] + 1) * 50e-12 - tper) * 1e9
      set t_ready_vddp = "$&tr"
    end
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
echo "t_ready_vvdd_ns = $t_ready_vvdd"
echo "t_ready_bl_ns = $t_ready_bl"
echo "t_ready_vddp_ns = $t_ready_vddp"
echo "t_en1_ns = $t_en1"
echo "t_ready_out_ns = $t_ready_out"
.endc
.end
