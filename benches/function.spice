* suksleep function bench

.csparam pattern={pattern}
.csparam vddc={vdd}

.include $ROOT/benches/package.spice
* col_tile and replica_col come extracted from their layout, in signoff's cells.spice
.include $ROOT/build/netlist/wake_seq.spice
.include $ROOT/build/netlist/ctrl.spice
.include $ROOT/build/netlist/row_decoder.spice
.include $ROOT/build/netlist/suksleep.spice
.include $ROOT/benches/sleep_address.spice

.include $ROOT/benches/lib/macro.spice

* time points through every access (benches/lib/guard.ngs); nothing else sees this node
Vguard guard 0 PWL(0 0 1n 0)
Rguard guard 0 1k

* solver settings
* chgtol 1e-15 C (default 1e-14): the sense amplifier's and the output latch's nodes hold a few
* femtocoulombs, and with the default their truncation error was judged against chgtol, not
* their own charge. trtol 14 (default 7) takes the package's ring and the quiet stretches in
* fewer, longer steps; each access's decisions are held by the guard's time points instead
* (docs/design-notes.md, the function bench's cost). gminfactor 2: dynamic gmin stepping found
* the sleep point at sf, -40 C only with steps of at most 2.
.option gmin=1e-15 klu bypass=1 gminfactor=2 reltol=3e-3 chgtol=1e-15 trtol=14
.save v(q3) v(q2) v(q1) v(q0) v(ready) v(clk) v(xdut.sae)
.save v(vdd) v(xdut.vddp) v(xdut.xcol[0].vvdd) v(xdut.xcol[0].xc[1]_q) v(xdut.xcol[0].xc[0]_q)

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
set win_points = 1000
set win_step = 0
set win_reads = 0
set win_nosae = 0
let stopped = 0

* ---- schedules: one entry a cycle; exp = word expected at the next rising edge, -1 none
let nmax = 160
let ce = vector(nmax) * 0
let we = vector(nmax) * 0
let ad = vector(nmax) * 0
let dd = vector(nmax) * 0
let sl = vector(nmax) * 0
let fa = vector(nmax) * 0 + 1
let ex = vector(nmax) * 0 - 1
* cb: the checkerboard word of each address
let cb = vector(64) * 0
let w = 0
while w < 64
  let cb[w] = 15 * ((floor(w / 4) + (w % 4)) % 2)
  let w = w + 1
end
* ap: the address pattern's word of each address, as benches/sleep_address.spice holds it
* (scripts/nodesets.py): A[5:2] xor A[1:0] xor 1010, bit by bit
let ap = vector(64) * 0
let w = 0
while w < 64
  let k = 0
  while k < 4
    let ones = (floor(floor(w / 4) / w8[k]) % 2) + (floor((w % 4) / w8[k]) % 2) + (floor(10 / w8[k]) % 2)
    let ap[w] = ap[w] + w8[k] * (ones % 2)
    let k = k + 1
  end
  let w = w + 1
end

if ( ( pattern < 1 ) | ( pattern > 4 ) )
  echo "function: pattern $&pattern is not one of 1 to 4"
  quit 1
end
let run = 1
let runs = 1
if pattern = 4
  let runs = 2
end

while run <= runs
  let ce = ce * 0
  let we = we * 0
  let ad = ad * 0
  let dd = dd * 0
  let sl = sl * 0
  let fa = fa * 0 + 1
  let ex = ex * 0 - 1
  let mc = vector(nmax) * 0
  let ncyc = 0
  if pattern = 4
    if run = 1
      * cycle 0 fast wake; 1 read word 0 (the first read after the wake); 2-5 write the one-hot
      * words (below); 6-69 read all; 70 read word 5 on the SLEEP edge; 71 headers open; 72 fast
      * wake; 73 write word 9 (inverted) on the SLEEP edge; 74 sleep; 75 fast wake; 76-78 read
      * words 9, 8, 10; 79-81 read words 0, 5, 15.
      * The one-hot words 0001, 0010, 0100, 1000 go to words 0, 5, 10 and 15 (rows 0-3, columns
      * 0-3; each held 1010): no exchange or reversal of the data bits maps all four onto
      * themselves, so a data bit wired to another bit's column reads wrong (DR-34); they are
      * read back in the read-all, early in the run, and again after the two sleeps that follow
      let w = 0
      while w < 64
        let ce[w + 6] = 1
        let ad[w + 6] = w
        let ex[w + 6] = ap[w]
        let w = w + 1
      end
      let ce[1] = 1
      let ad[1] = 0
      let ex[1] = ap[0]
      let k = 0
      while k < 4
        let ce[k + 2] = 1
        let we[k + 2] = 1
        let ad[k + 2] = 5 * k
        let dd[k + 2] = w8[k]
        let ex[5 * k + 6] = w8[k]
        let k = k + 1
      end
      let ce[70] = 1
      let ad[70] = 5
      let sl[70] = 1
      let ex[70] = w8[1]
      let sl[71] = 1
      let ce[73] = 1
      let we[73] = 1
      let ad[73] = 9
      let dd[73] = 15 - ap[9]
      let sl[73] = 1
      let sl[74] = 1
      let ce[76] = 1
      let ad[76] = 9
      let ex[76] = 15 - ap[9]
      let ce[77] = 1
      let ad[77] = 8
      let ex[77] = ap[8]
      let ce[78] = 1
      let ad[78] = 10
      let ex[78] = w8[2]
      let ce[79] = 1
      let ad[79] = 0
      let ex[79] = w8[0]
      let ce[80] = 1
      let ad[80] = 5
      let ex[80] = w8[1]
      let ce[81] = 1
      let ad[81] = 15
      let ex[81] = w8[3]
      let mc[1] = 1
      let mc[70] = 1
      let mc[76] = 1
      let mc[77] = 1
      let mc[78] = 1
      let ncyc = 82
    else
      * soft wake from the DC sleep operating point: edges 0-3 stage the fingers, READY
      * on the falling edge after edge 3; 4-67 read all
      let fa = fa * 0
      let w = 0
      while w < 64
        let ce[w + 4] = 1
        let ad[w + 4] = w
        let ex[w + 4] = ap[w]
        let w = w + 1
      end
      let mc[4] = 1
      let ncyc = 68
    end

    * refuse a schedule in which a read after a mode change could pass with its access lost:
    * it must expect neither 0000 (Q while QEN is low) nor the word read before it (0000 before
    * the first read of a transient)
    let prev = 0
    let n = 0
    while n < ncyc
      if ex[n] >= 0
        if mc[n] > 0
          if ( ( ex[n] = 0 ) | ( ex[n] = prev ) )
            let got = ex[n]
            echo "function: the read in cycle $&n after a mode change expects $&got, which a lost access shows"
            quit 1
          end
        end
        let prev = ex[n]
      end
      let n = n + 1
    end
  else
    * cycle 0 fast wake; 1-64 write; 65-128 read
    let w = 0
    while w < 64
      if pattern = 1
        let dw = cb[w]
      end
      if pattern = 2
        let dw = 15
      end
      if pattern = 3
        let dw = 0
      end
      let ce[w + 1] = 1
      let we[w + 1] = 1
      let ad[w + 1] = w
      let dd[w + 1] = dw
      let ce[w + 65] = 1
      let ad[w + 65] = w
      let ex[w + 65] = dw
      let w = w + 1
    end
    let ncyc = 129
  end

  source $ROOT/benches/lib/drive.ngs
  source $ROOT/benches/lib/guard.ngs
  let tstop = (ncyc + 1) * tper + 1e-9
  if run = 1
    * the DC sleep operating point, judged by benches/lib/sleep_op.ngs: the transient halts 20 ps
    * in and resumes once the point is accepted, so the point is solved once. Gmin stepping first (gmin divided by
    * up to 2, then up to 10 a step), source stepping last, at every temperature: since the gated periphery has a DC level in
    * sleep (cells/sleep_hold.sch, periphery n-wells on VDDP; DR-16) gmin stepping finds the point
    * at 27 C and -40 C too, where it used to settle a refused mid-level solution
    stop when time > 2e-11
    option gminsteps=1
    let optry = 1
    tran 50p $&tstop 0 2n
    source $ROOT/benches/lib/sleep_op.ngs
    * second try, gmin stepping again with gmin divided by up to 10 a step (ngspice's default),
    * where a factor of 2 settled a refused mid-level point: ff, 1.98 V, -40 C; before source
    * stepping, whose failure prints errors that void a run (docs/design-notes.md)
    if $sleep_op_ok = 0
      option gminsteps=1 gminfactor=10
      let optry = 2
      tran 50p $&tstop 0 2n
      source $ROOT/benches/lib/sleep_op.ngs
    end
    if $sleep_op_ok = 0
      option gminsteps=0
      let optry = 3
      tran 50p $&tstop 0 2n
      source $ROOT/benches/lib/sleep_op.ngs
    end
    if $sleep_op_ok = 0
      echo "function: no sleep operating point was found"
      quit 1
    end
  else
    * again from the DC sleep operating point, by the method accepted above, judged the same way
    stop when time > 2e-11
    let optry = 4
    tran 50p $&tstop 0 2n
    source $ROOT/benches/lib/sleep_op.ngs
    if $sleep_op_ok = 0
      echo "function: no sleep operating point was found for the second transient"
      quit 1
    end
  end

  * the transient resumes in stretches of eight cycles; after each stretch the words written
  * and read back in it are printed, so a run shows its progress (DR-20). A halt is a check
  * after an accepted time point, not a break point: the time steps are those of one run.
  let rb0 = 0
  while rb0 < ncyc
    let rb1 = rb0 + 8
    if rb1 > ncyc
      let rb1 = ncyc
    end
    delete all
    if rb1 < ncyc
      * the last read of the stretch is sampled 0.25 ns before edge rb1 + 1
      let thalt = (rb1 + 1) * tper
      stop when time > $&thalt
    end
    resume
    if length(time) < 2
      echo "function: the transient did not run"
      quit 1
    end
    let tnow = time[length(time) - 1]
    echo "progress: run $&run, cycles $&rb0 to $&rb1 of $&ncyc, simulated to $&tnow s"
    source $ROOT/benches/lib/readback.ngs
    source $ROOT/benches/lib/window.ngs
    let rb0 = rb1
    * a wrong bit fails every row of the run whatever follows: the run stops at the end of the
    * stretch that read it, and prints what it compared so far
    if $acc_errors > 0
      let stopped = run
      let rb0 = ncyc
    end
  end
  if stopped > 0
    echo "function: stopped in run $&run after cycle $&rb1 of $&ncyc, with bits read wrong; the reads after it were not made"
    let run = runs
  else
    if time[length(time) - 1] < tstop - 1e-12
      echo "function: the transient ended before its stop time"
      quit 1
    end
  end
  let run = run + 1
end

let reads = $acc_reads
let expected_reads = $acc_expected
if reads <> expected_reads
  echo "function: $&reads reads compared of $&expected_reads"
  quit 1
end
let wreads = $win_reads
if wreads <> reads
  echo "function: $&wreads sensing windows measured of $&reads reads"
  quit 1
end
if reads < 1
  echo "function: no word was read back"
  quit 1
end
echo "errors = $acc_errors"
echo "reads = $acc_reads"
echo "bits = $acc_bits"
echo "sense_points = $win_points"
echo "sense_no_sae = $win_nosae"
let sense_step_ps = $win_step * 1e12
echo "sense_step_ps = $&sense_step_ps"
.endc
.end
