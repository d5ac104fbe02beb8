# suksleep: design notes

Each design failure met while building the macro, with its cause and fix, and what each bench
costs. Figures name the run that made them and say what it simulated.

## Failures, causes and fixes

### Array and control

- **Precharge never came back on (ctrl).** Symptom: the first access worked, every later one
  read garbage; RBL stayed at 0.2 V. Cause: PCH_B was built as NOR(WLEN, RWL) followed by two
  inverters, i.e. NOT (WLEN OR RWL): precharge off whenever the pulse was *off*. Fix: three
  inverters after the NOR, PCH_B = WLEN OR RWL (cells/ctrl.sch).
- **A write fired the sense amplifiers and failed (ctrl).** Symptom: Q changed during write
  cycles, SBL pulled to 0.9 V, the written word read back wrong. Cause: the WE register's output
  net was named `we`, and ngspice folds case, so it was the input port WE: register input and
  output shorted, RDEN and WEN took the raw pin. Fix: the net is `we_q`; every generated
  netlist was checked for nets equal to a port name but for case (none left).
- **Bit-line read swing is full (open).** Seen in a private tt run of four accesses: from the
  replica's trip to the word line's fall takes about 0.6 ns (latch, NAND3, WLEN driver,
  predecoder, row NAND, WL driver), while a cell pulls its bit line at about 2 mV/ps, so the
  read swing reaches the full supply instead of the architecture's <= 300 mV. Reads are still
  right; the cost is bit-line energy (power bench). Listed in signoff/pending.
- **The DC sleep operating point converged to a crowbarring mid-level solution.** Symptom: die
  VDD 1.02 V, 389 mA, every logic node near 0.2-0.5 V. Cause: `.nodeset` on the 512 storage
  nodes (to start from a checkerboard, DR-6) made dynamic gmin stepping fail; true gmin
  stepping then settled on the circuit's symmetric, metastable solution; gmin stepping drops
  nodesets. Weak bench current sinks on the low nodes changed nothing; sinks applied only in
  the transient flipped the cells but pulled the columns' VVDD 0.2 V below the clamp level, from
  which it recovers only in microseconds. Fix: `.ic` (without uic) holds each cell's low node at
  0 V during the operating point and releases it at the transient's start, and the operating
  point is solved by source stepping (`.option gminsteps=0`): tt, 1.8 V, 27 C gives VVDD =
  1.5126 V, unchanged over the following 20 ns, with the checkerboard stored (private run,
  schematic).
- **Kit model bins (per_hdr).** per_hdr's fingers of 10 um lay outside the binned model set
  that `.lib sky130.lib.spice` loads ("could not find a valid modelname"); signoff uses the
  continuous models, where they are valid. Fix: 40 fingers of 6 um, valid in both; the
  generated ctrl keeps fingers at or below 5 um.

### Periphery (colmux_wd, row_decoder, iso)

- **Read-mux lag.** With 1/0.15 read-mux PMOS, SBL had only 41 mV when a discharging cell had
  put 150 mV on the bit-line pair (tt, colmux_wd bench): several kilohms into about 13 fF of
  sense line lag a pair that moves about 1.3 mV/ps. Fix: 3/0.15; SBL now has 87 mV at that
  moment and reaches 150 mV 30 ps after the bit lines (42 ps at ss).
- **Sleep leakage of the always-on write-select inverter.** `i_vdd_sleep_na` was 1290 nA per
  colmux at ff, 125 C (about 5 uA for four): its PMOS 1.68/0.15 sits off with VDD across it,
  and pfet_01v8 at L = 0.15 leaks about 0.22 uA/um there. Fix: L = 0.3, 2.3 nA; the write slows
  from 0.20 to 0.26 ns at tt.
- **Q driver leakage in sleep (iso).** The same mechanism in iso's Q drivers (PMOS 1.68/0.15,
  off in sleep with Q = 0): about 0.38 uA a bit, 1.5 uA for four at ff, 125 C, against 2 uA for
  the whole macro (one-device estimate at ff). Fix: L = 0.3.
- **Bench control code.** In ngspice `let` lines, `<` and `>` are redirections (`let x = (a > b)`
  wrote a file named `-1)`); each `tran` starts a new plot, so vectors made before it vanish.
  Fix: `gt`/`lt`, and values kept across runs in `set` variables (sense_amp and row_decoder
  benches).

### Bit cell and its benches

- **Write-back sweep lost its state.** One DC sweep that wrote and then wrote back flipped back
  at BL about 0.8 V, and the BLB side never flipped: in signoff's HSPICE-compatible mode ngspice
  solves each DC point afresh from the nodeset, with no hysteresis. Fix: two sweeps, the nodeset
  turned over by `alterparam` and `reset`.
- **Hold cells metastable at -40 C.** min |Q - QB| about 1e-15: the direct Newton solve hit its
  100 iterations and dynamic gmin stepping dropped the nodeset. Fix: `itl1=2000`.
- **VVDD_clamp rests on gmin at -40 C (open).** At tt cold it read 1.240, 1.276, 1.286 and
  1.287 V at gmin 1e-15 to 1e-18: cells, header and clamp leak femtoamperes there. gmin 1e-18
  or 1e-19 left every mismatch sample tried at ss cold unsolvable; settled on gmin 1e-16 with
  the check at 1e-15. The cold clamp reads 40-50 mV low, the safe side for hold SNM; the
  project row hold_gmin stays open (signoff/pending). Attempts at the row: (1) gmin 1e-18 and
  1e-19: no sample solved at ss, -40 C; (2) gmin 1e-16 checked against 1e-15: 36 to 172 mV
  at -40 C; (3) gmin 1e-15 checked against 1e-14, each cell held by `.ic` (the hold bench's
  fix below): 51.1 to 55.8 mV at tt, -40 C on the extracted tile (CI run on 0584f37). By
  analysis out of reach with this solver: at -40 C the cells, header and clamp conduct less
  than gmin does at any gmin that still solves, so the shift measures the solver's shunt, not
  the circuit.
- **Hold bench slow.** 14 s a run at tt, 218 s at fs cold: every sweep point was an operating
  point of the whole tile with high-impedance VVDD and VDDP. Fix: VVDD and VDDP held through
  1 ohm at their operating-point values during the butterfly, KLU (same figures as the sparse
  solver at ff 125 C), 20 mV steps: about 3 s.

### Sequencer

- **State register recoded.** Yosys' fsm pass recoded the state to one-hot, which breaks the
  4-flop budget and QEN's glitch-free encoding. Fix: `(* fsm_encoding = "none" *)`, `synth
  -nofsm` in the script and `SYNTH_ARGS = -nofsm` in the flow.
- **Two ports on one net.** EN[0] and ENP are one function, so synthesis merged them, which a
  SPICE subcircuit cannot express. Fix: `splitnets -ports; insbuf` adds one buf_1 driving ENP.
- **Flop outputs undriven.** `check -assert` failed because the kit cells' pin directions were
  unknown. Fix: `read_liberty -lib` before the RTL.
- **Flow stopped after the clock tree.** A comment on a make assignment left trailing spaces in
  the SDC path. Fix: comments on their own lines in flow/config.mk.
- **False QEN glitch errors (bench).** The transistor bench's glitch windows began 0.5 ns after
  an edge, inside the cells' own delay. Fix: windows start 2 ns after the edge.

## Simulation set-up and bench costs

- ngspice's subcircuit and parameter expansion took 222 s for the macro (about 3,200 devices)
  without signoff's `.spiceinit` (`set ngbehavior=hsa`, `ng_nomodcheck`) and 6 s with it;
  loading the binned `.lib` took 7 minutes where signoff's continuous models take seconds.
- A full-macro transient at tt costs about 10.5 s a clock cycle with the default tolerances
  and KLU with bypass (7 cycles, private run). Looser Newton tolerances (relative 2e-3,
  100 uV, 1 nA) gave 5.5 s a cycle and the same bits on that short run, but in the function
  bench they broke the source-stepped operating point (ngspice fell back to its transient
  operating point, leaving VVDD at 1.29 V and VDDP at 1.42 V instead of 1.51 V and 9 mV), and
  reltol = 2e-3 alone let sense amplifier 0 resolve the wrong way on the first read after a
  fast wake (SA 270 mV below SAB at SAE's rise, yet SAB fell) where the default tolerances read
  it right: the benches keep the default tolerances, and the sense amplifier's sensitivity is
  listed in signoff/pending. Gear integration gained nothing; `trtol=20` halved the steps but
  rang and read a word wrong. ngspice's `option` between `stop` and `resume` did not change the
  tolerances of the running transient (same iteration count). The package's 0.8 GHz ringing
  keeps the step near 35 ps through the whole cycle.
- Function bench, tt, patterns 1, 3 and 5 (129 cycles each, five runs at once on 8 cores):
  about 30 minutes each, 0 bits wrong of 256; pattern 4's first transient (74 cycles) read
  68 words right in about 16 minutes (its second transient was killed by the memory limit).
  The other macro benches: standby 2 minutes (60 ns), access about 3 minutes (7 cycles), wake
  about 3 minutes (two transients, 9 cycles), power about 4 minutes (11 cycles). The cell bench
  takes 0.41 s a sample (1,000 samples in CI) and the hold bench about 3 s (2,000 samples), about
  100 core-minutes; the sequencer's bench 27 s and its flow about 50 s.
- Whole CI run on a clean clone of 0b645ac (8 cores, empty HOME): 92.7 minutes from `.ci/run`
  to the verdict, signoff's spec group 88.8 minutes, about 540 core-minutes of simulation
  (from the runs' file times): function 327 (13 runs; at tt 34.5-35.5 minutes for patterns
  1-3, 43.3 for pattern 4, 26.0 for pattern 5 run nearly alone; ff and fs 31-36 minutes; the
  four cold runs 2-9 minutes, ending at the refused operating point), hold 76 (2,000 samples),
  access 38 (7 runs), wake 37 (5), power 33 (5), cell 26 (1,000 samples), standby 3, and the
  planted fault 4. The function runs start last (signoff queues the locked rows in their
  order), and nine long ones on eight cores make two waves: over DR-8's 240 core-minutes and
  15 minutes a run, listed in signoff/pending (ci_budget).
- Each full-macro ngspice run holds about 2.4 GB (the kit's model library and the expanded
  netlist); 13 at once on this 24 GB machine had the kernel kill three of them. CI's signoff
  runs one a core, 8 at once, about 19 GB.
- **The sleep operating point failed at hot corners.** Symptom: at ss, 125 C source stepping
  failed and ngspice's transient fallback failed too ("timestep too small"), so the access run
  gave no figure; at ff, 125 C the fallback converged (signoff noted it). Cause: source stepping
  holds at tt and cold, gmin stepping at 125 C (it converged at ss, ff and fs, 125 C, with the
  held cells), but gmin stepping settles the symmetric mid-level solution at tt and cold (VDD
  1.0 V, VDDP 0.75 V). Fix: benches/lib/sleep_op.ngs tries the operating point with a 20 ps
  transient and judges it (VDD at the supply, VDDP below 0.1 V, VVDD above 0.8 V, a stored 1 at
  VVDD, a stored 0 at 0 V); the deck sets source stepping, and gmin stepping for a second try.
  An `option` command inside the sourced file did not reach the analysis, and an `.option
  gminsteps` line in the deck overrode later `option` commands, so the deck sets the method
  itself before each try. Order: source stepping first failed at ff, 125 C in a second way:
  its try was accepted from ngspice's transient fallback (the judged levels were right), but
  the bench's own transient then repeated the fallback with its own time steps and failed
  ("timestep too small"). So gmin stepping goes first (it holds at the hot corners and its
  mid-level solution at tt and cold is refused), then source stepping. Still open at -40 C (ss, sf): source stepping fails, the transient
  fallback leaves VDDP at 0.66-0.76 V and the cells metastable or the VVDD low, and gmin
  stepping finds the mid-level solution; holding the always-on outputs and VDDP with `.ic`
  too did not change the source-stepping failure (private run at ss, -40 C). The macro
  benches at -40 C therefore end without a figure (signoff/pending: cold_sleep_op).
  Further tries, private runs of the access bench at tt, -40 C, source stepping: a shunt
  resistance on every node (`.option rshunt` 1e12 and 1e13 ohm) and a discharge device on
  VDDP (an NMOS 0.42/1 on ENP_B, so that the sleeping periphery would sit at 0 V whatever the
  leakage) each left source stepping failing as before; neither is kept. The cause is not
  found yet.
- **The planted fault went uncaught: the judge refused its operating point.** Symptom (CI run
  on a clean clone of 0b645ac): the fault check of tests/faults/per_hdr_gate_vss.patch failed,
  "no item of spec:standby_ua went from pass to fail", since the faulted standby run ended with
  no figure. Cause: benches/lib/sleep_op.ngs refused any operating point with VDDP above
  0.1 V, and the fault (the periphery header's main device always on) holds VDDP at VDD in a
  true operating point (VDD 1.98 V, VDDP 1.979 V, the cells holding). The check mixed a state
  of the design with a failure of the solver. Fix: VDDP is printed, not judged; every refused
  solution seen (gmin stepping's mid-level one, the cold fall-backs) fails the other checks
  too (VDD off the supply, or a stored 1 away from VVDD, or a stored 0 above 50 mV). After:
  the faulted standby run at ff, 125 C accepted its operating point (VDDP 1.979 V) and read
  27.2 uA (`signoff run ... --only faults` on a clean clone, stopped before its clean
  baseline, a whole spec run, could finish).
- **The sleep operating point cost more than the transient it started.** Symptom: the power
  bench at tt took 10 minutes for 11 cycles (about 2 minutes of transient). Cause: ngspice's
  dynamic gmin stepping spent about 7 minutes settling the refused mid-level solution at tt
  before source stepping found the point (93 s), and the bench's own transient then solved
  the same point a third time (82 s; private profile, tt). Fix: the bench's transient itself
  halts 20 ps in (`stop when time > 2e-11`), benches/lib/sleep_op.ngs judges its first point,
  and `resume` carries on, so the point is solved once. Above 100 C gmin stepping goes first
  and source stepping second; at 27 C and -40 C source stepping alone, since gmin stepping
  settled the refused mid-level solution there in every run, after minutes. Checked: access at tt (the same 1.71 ns, one try), wake at fs (gmin stepping accepted
  first; the soft wake's own start judged the same way).
- **Hold bench metastable at ff, -40 C.** In the partial CI run, 64 of the first 112
  samples at ff, -40 C left a cell of the tile metastable (min abs(Q - QB) near 0) with VVDD at
  0.95 V instead of 1.27 V, so hsnm split into two groups (about 300 and 450 mV; mean - 5 sigma
  44 mV) and each such sample took about 100 s instead of 2 s. Cause, as in the macro: the
  nodeset does not survive gmin stepping at cold. Fix: the tile's operating point is a 20 ps
  transient with each cell's low node held by `.ic`, by source stepping (the butterfly's points
  keep dynamic gmin stepping). Sample 95 at ff, -40 C: VVDD_clamp 1.267 V instead of 0.956 V,
  min ratio 1 instead of 0.0008, hsnm 433.8 instead of 304.3 mV (68 s, still slow: its sweep
  points need gmin stepping); `signoff sim ... hold --corner ff --samples 3`: hold_qqb 1 at both
  temperatures, hsnm mean 447 mV, sigma 13.7 mV cold. Not yet run at 200 samples.
- **Hold bench: source stepping fell back at ss, -40 C.** Symptom: 2 of 200 samples at ss,
  -40 C (56 and 97) failed source stepping at gmin 1e-16; ngspice's transient fall-back left
  the tile metastable (VVDD 0.91 V, least |Q - QB| 0.1 % of it) and suksleep.measure voided
  the runs, so every cold hold row had no figure. Fix: the operating point is taken at gmin
  1e-15 (the shift check goes to 1e-14), by dynamic gmin stepping with source stepping in 40
  steps behind it; `.ic` holds the cells through gmin stepping, where a nodeset did not. Both
  failed samples then converged by either method to the same VVDD_clamp within 0.2 mV, and the
  200-sample runs at every corner converged with no fall-back (signoff sim, hold, each corner).
  The cold VVDD_clamp now reads about 50 mV lower than at 1e-16: the hold SNM is taken at a
  lower supply, on the safe side.
- **Hold butterfly: a DC sweep point cost a second at cold, and a fast ramp lied.** Symptom:
  at ff, -40 C each sample took about 100 s, since every point of the 20 mV DC sweeps failed
  direct Newton and went through gmin stepping. First fix tried: the forced node ramped in a
  1 us transient from the operating point. It read 522 mV where a DC sweep in 5 mV steps read
  448 mV (ff, -40 C, sample 1): near their trip point the cold inverters carry nanoamperes and
  the read node lagged the ramp (and overshot VVDD through the gate-drain capacitance). Fix: a
  1 ms ramp, 101 points on a 10 us grid: 448.3 mV against 448.2 mV cold, 552.5 mV against
  555.4 mV at ff, 125 C (the grid reads about 3 mV low, on the safe side); about 6 s a sample
  at every corner, and the whole hold bench (2,000 samples) about 10 minutes on 8 cores.

### Wake

- **Soft wake's peak equalled fast wake's.** Symptom: wake bench tt, 101.8 % (fast 1.57 mA,
  soft 1.60 mA). Cause: the periphery header (240/0.3) closed in the soft wake's first stage,
  together with the trickle finger, and charged VDDP (about 1 pF) through the package in about
  a nanosecond whatever its gate's 10 ns edge; the column trickle fingers add little. Fix:
  per_hdr has a 4/1 trickle device on ENP_B (first stage) and its main device on header finger
  line 1 (second stage), so VDDP charges over about 12 ns before the main device closes. After:
  34.1 % at tt (fast 3.50 mA, soft 1.19 mA), fast-wake read-ready 3.55 ns; 30.8 % at ff; but
  44.2 % at fs (fast 2.91 mA, soft 1.29 mA): still missed there (attempt 1 of the row).
- **Soft wake's peak at fs came from per_hdr's main device (attempt 2, withdrawn).** Symptom:
  44.2 % at fs, 1.62 V, 125 C. Cause (private run of the wake bench at fs writing the soft
  wake's waveforms): the peak, 1.29 mA at 41.6 ns, came at the second stage, when finger line 1
  closed per_hdr's main device while the slow 4/1 trickle device had charged VDDP only to
  1.13 V of 1.62 (0.85 V after 15 ns); the first stage drew at most 0.19 mA and the later
  stages about 0.5 mA. Tried: the main device on the last finger line, EN_B[3], three stages
  (60 ns) after the trickle device: 20.1 % at fs (fast 3.07 mA, soft 0.62 mA; fast-wake
  read-ready 3.95 ns; wake bench, sim, fs). But with it source stepping no longer found the
  sleep operating point at tt (CI run on a clean clone: all four function runs at tt ended
  with VDDP 0.70 V and the cells at 0 V, refused), where the same netlist with EN_B[1]
  converges (private runs of the access bench's operating point at tt; `.ic` on VDDP and
  source stepping in 40 fixed steps did not help). The change is withdrawn until the
  operating point's fragility (cold_sleep_op) is understood.
- **Soft wake at fs, attempt 3: a stronger periphery trickle device.** Same cause as above;
  instead of a later stage, per_hdr's trickle device is 8/1 instead of 4/1, so VDDP is near
  VDD when finger line 1 closes the main device even at fs. Checked first that the sleep
  operating point still converges at tt by source stepping (private run of the access bench's
  operating point: VDDP 9.6 mV, VVDD 1.5126 V, accepted). After: 20.7 % at fs (fast 2.93 mA,
  soft 0.61 mA; fast-wake read-ready 3.8 ns; wake bench, sim, fs); standby at ff, 125 C
  0.132 uA (standby bench, sim).

### Measures, progress and CI time (DR-17, DR-20, DR-21)

- **Measures read a raw grid as a 50 ps one (DR-21).** Cause: the macro benches' scripts took
  index x 50 ps as time after `linearize`, and a `linearize` that made nothing (after a second
  transient) left the raw time points current. Fix: benches/lib/at.ngs (a value at a time,
  interpolated between the two time points that bracket it), cross.ngs (a crossing, interpolated
  on the real time vector) and mean.ngs (trapezoid mean and peak over a window) read the
  transient's own time points, and quit on a time outside the run or a vector of another length
  (tests/test_ngs.py runs each on a known waveform and on both bad inputs). readback.ngs samples
  Q through at.ngs; the access and power benches no longer linearize. The wake and hold benches
  still index a linearized plot, and benches/lib/grid.ngs now ends the run unless that plot is
  the grid assumed (length, first and last step, start). Every bench's log is read after its
  run (`post = python3 -m suksleep.measure log`): a `meas` that failed, a `linearize` that made
  nothing, an echoed variable that was never set, or an operating point that fell back to a
  transient one fails the run (tests in tests/test_measure.py use the lines ngspice 45 printed
  here). After: access at tt, 27 C, 1.7063 ns, the same as before the change (signoff sim,
  c68b43a), every block bench's log passes at tt (signoff sim, each bench).
- **The main job showed nothing for 18 minutes (DR-20).** Fix: the function bench resumes its
  transient in stretches of eight cycles (`stop when time > t`, then `resume`), and after each
  prints a progress line and each word written and read back in it; scripts/main.sh follows the
  run's log while signoff runs. A halt is a check after an accepted time point: 24 cycles of
  pattern 4 at tt read all 23 words right with the halts (private run of the generated deck).
- **Where a function cycle's time goes (DR-17).** Private runs of the generated function deck
  (pattern 1, its first 25 cycles: fast wake and 24 writes; tt; signoff's `.spiceinit`; `rusage`
  after the transient), with other runs on the machine:
  | setting | accepted points | rejected | iterations | transient |
  |---|---|---|---|---|
  | as in CI: TMAX 0.5 ns, reltol 1e-3 | 3,970 | 1,471 | 19,695 | 198 s (7.9 s a cycle) |
  | TMAX 2 ns, reltol 2e-3 | 2,788 | 877 | 14,113 | 138 s (5.5 s a cycle) |
  | as in CI, package L 2 pH (diagnostic only) | 2,487 | 339 | 12,834 | 122 s |
  About 3.6 Newton iterations a time point, 70% of the time in device evaluation (about 7 ms an
  iteration for the macro's devices). The package's 0.8 GHz ring costs about 40% of the points
  and three quarters of the rejected ones: its inductor's truncation error is judged relative to
  its current, so the ring is followed until it has decayed by about 1e-3, most of a 20 ns
  cycle. Looser tolerance and a longer TMAX take most of that back. The access, wake, power and
  standby benches step at TSTEP (50 ps) throughout: reltol 2e-3 alone moved their figures by
  0.2% or less and their points by 1% (power tt: 103.25 against 103.37 uA, droop 50.17 against
  50.19 mV; wake tt: fast 3.5715 against 3.5709 mA, ratio 24.52 against 24.48 %, read-ready
  3.55 ns both; private runs), so it buys nothing there; a TMAX of 0.5 ns with reltol 2e-3 cut
  the wake bench's points fourfold but moved its fast peak from 3.57 to 3.09 mA (-13%), and
  TMAX 1 ns moved the access time by 1.9% (design review's runs). Those benches keep their
  settings: their figures are edges and peaks that the step resolves.
  With the first-cut sense amplifier, reltol 2e-3 with TMAX 2 ns read word 5 wrong in 24 cycles
  of pattern 4 at tt, where the same deck at the CI's settings read all 23 words right (private
  runs): the race of DR-14, kept here as the reason the tolerance waited for the new sense
  amplifier.
- **The function bench at reltol 2e-3 (DR-17), with the sense amplifier that decides at SAE.**
  Function bench, pattern 1 (129 cycles), four runs at once with four other macro runs on the
  machine (signoff sim, integ branch before the extracted tiles joined): at tt, 1,083 s at the
  former settings (reltol 1e-3, TMAX 0.5 ns) against 787 s at reltol 2e-3 and TMAX 2 ns; at fs,
  1,043 s against 745 s. All 64 words read right in all four, and the 64 read lines of each
  pair are identical (no bit changed). The function bench keeps reltol 2e-3 and TMAX 2 ns; the
  access, wake, power and standby benches keep theirs (see above).
- **The power bench ended without a figure: mean.ngs counted an unset vector.** Symptom
  (power, tt, after the DR-21 change): "vector npw is not available", 1,690 errors, no
  active_ua. Cause: the loop that walks to the window's start incremented npw before it was
  set; ngspice prints the error and goes on, so tests/test_ngs.py (window from 0, one pass of
  that loop) passed. Fix: the loop only walks; the known-answer test adds a window that starts
  inside the run and fails on any "Error" in ngspice's output (it fails on the old script).
- **The standby bench still indexed a linearized plot as a 50 ps grid, unchecked (DR-21).**
  Found on reading the change again: the split currents (DR-18) were means of `linearize`d
  vectors from index 400, with no check of the grid, while the deck may run its transient
  twice (the second try at the sleep point), the case in which `linearize` made nothing. Fix:
  the three means come from benches/lib/mean.ngs on the transient's own time points, as in the
  power bench. After: 0.14352 uA at ff, 125 C against 0.14360 uA from the grid (signoff sim);
  only the hold and wake benches still index a linearized plot, both behind benches/lib/grid.ngs.
- **The crossings' runs collided.** Two runs of one bench at once in one signoff folder are
  refused ("another run is using ..."); scripts/crossings.sh gives each run its own `--out`.
- **Whole CI run on a clean clone of 0584f37** (8 cores, empty HOME, `../shared` beside it):
  58.9 minutes from `.ci/run` to the verdict (362 CPU-minutes of user time), suksleep SIGNOFF
  OPEN (spec 60 of 62; model_rsnm_error and hold_gmin listed), tiles SIGNOFF PASS. Simulation
  from the runs' file times: function 219 core-minutes (13 runs: tt patterns 1-3 15.5-16.4
  minutes, pattern 4 18.4; ff 14.6 / 17.1, fs 15.2 / 17.5, ss 16.0 / 18.3, sf 17.7 / 20.2 for
  patterns 1 / 4; pattern 5 16.5, started after the locked rows and ran its last 15 minutes
  nearly alone), hold 44 (2,000 samples), access 24 (7 runs, at most 3.7 minutes), power 24 (5),
  wake 24 (5), cell 13 (1,000 samples), sense_amp 7 (5), standby 2, the planted standby fault
  2. Pattern 1 at tt took 15.8 minutes here, against 13.1 minutes for the same settings on the
  schematic tiles with seven smaller runs beside it (signoff sim, above): the extracted tiles'
  capacitances and eight full-macro runs at once both cost time; the two were not separated. Against DR-17's 60 minutes: met; against DR-8's 240
  core-minutes and 15 minutes a run: not (signoff/pending: ci_budget).
- **Second whole CI run, on 7d28023** (the same way; the only change that simulates is the
  standby bench's means): 66.4 minutes, 412 CPU-minutes, the same verdicts and figures but
  standby (0.14352 against 0.14360 uA). Function runs 17.0 to 22.2 minutes against 14.6 to
  20.2 in the first, with the same decks and nothing else running: the machine's speed varies
  by about a tenth between runs, and 58.9 minutes was not a margin. DR-17's 60 minutes is
  therefore listed as not held (signoff/pending: ci_budget).

### Sensing (DR-14, DR-15)

Failures met while redesigning the sense amplifier (details in docs/notes-sense.md):
- **The bench's bisections never ran.** Cause: each `tran` makes a new current plot, so loop
  counters held as vectors vanished after the first run. Fix: counters and results in shell
  variables.
- **The long-L latch regenerated slowly** (about 0.7 ns after SAE at 2 mV, tt). Cause: the
  cross-coupled pair at L = 0.3 um. Fix: the latch devices at 1/0.15; the input pair keeps
  3/0.3, since its mismatch is the offset.
- **"non-increasing PWL time points"** in the case with PCH_B released 0.2 ns after SAE. Cause:
  the return was 0.3 ns after SAE. Fix: 0.6 ns, as in the macro.
- **The bench's precharge release was not the macro's** (0.7 ns before SAE against 0.28 ns
  read in the access waveform). Fix: nominal 0.3 ns before SAE, cases at -0.2, 0, +0.2 ns.

The sense amplifier was redesigned as a gate-input StrongARM latch: the sense lines reach only
the input pair's gates, the tail and internal nodes are reset while SAE is low, the footer fires
two inverters after SAE, and both outputs carry equal loads before a NOR latch that moves only
after the tail fires. Its failures and fixes (the bench's vectors lost between transients, the
long-L latch regenerating slowly, the bench's PCH_B release not the macro's) and its figures at
every corner are in docs/notes-sense.md. Offset with mismatch off fell from 23.7 mV to 0.06 mV
at tt (0.56 mV at ss, -40 C); the least input resolved right is 0.5 mV at tt (3 mV at ss,
-40 C; row sense_amp_least_input, at most 10 mV); the access bench counts no read whose DO
moved before SAE at any corner run. The access time at tt grew from 1.71 to 1.92 ns
(schematic): the decision now waits for SAE and the footer's delay.
DR-15 is taken as the design point: the bit lines swing nearly the full supply (far pair's
swing at the word line's fall, about 1.5 V at tt; the access bench reports it), and
access_bl_diff keeps the replica's SAE late enough for the slowest far cell.

### The sleep state at -40 C (DR-16)

Bisection, causes and fixes in docs/notes-sleep.md: VDDP and the sense lines had no DC level in
sleep (now held at 0 by cells/sleep_hold.sch on ENP_B), and ctrl, dffr and the write driver had
their PMOS n-wells on the always-on VDD while their sources sat on VDDP, so every node of ctrl
sat at a ratio of junction leakages (now on VDDP). After those fixes ss, -40 C converged by
dynamic gmin stepping; sf and tt at -40 C still did not (access bench: dynamic gmin stepping
failed, ngspice's "true gmin stepping" then returned a point with about 0.3 A through the
package, refused by benches/lib/sleep_op.ngs; source stepping and the transient fall-back
failed). Private runs of the sf, -40 C access deck's operating point: `itl1=1000`,
`pivtol=1e-20`, spice3 gmin stepping in 20 steps and source stepping in 50 steps all failed;
`gminfactor=2` (and 1.3) let dynamic gmin stepping complete: VDD 1.62 V, VDDP 3.8 nV, VVDD
1.1413 V, the cells held (both factors within 10 uV of each other). At tt, -40 C the same
option found VVDD 1.4152 V. The default factor of 10 is a step too large for a continuation
that passes through the latches' folds at -40 C, where the cells and clamps conduct
femtoamperes; the macro benches now set `gminfactor=2`. That is a setting of the solver, not a
change to the circuit: the point it finds is judged as before. Cost: the sleep hold devices and
the split standby figure are in the standby bench (DR-18): at ff, 125 C, on the extracted tiles,
array 0.1077 uA, periphery 0.0003 uA, always-on 0.0356 uA, 0.1436 uA in all (signoff sim).

### The extracted tiles in the macro runs

The drawn col_tile and replica_col (docs/notes-layout.md) replace their schematics in every
macro bench: signoff/parts/array.toml gives each its layout and extracted capacitance, the decks
no longer include the schematic netlists, the cells' storage nodes are named as the extraction
names them (xc[r]_q), and the estimated wire loads of the tiles go (the top keeps the
estimated loads of the lines that are not drawn: RWL's run, PCH_B's and the periphery's).
Before the sleep state was fixed the extracted macro found no sleep operating point even at tt,
27 C (source stepping failed; the transient fall-back left VDDP at 0.73 V). After: access at
tt, 27 C 1.933 ns on the extracted tiles against 1.919 ns on the schematic (bl_diff 802 against
991 mV); at ss, -40 C 2.845 ns against 2.790 ns (signoff sim, each).

### Crossings

`make crossings` (scripts/crossings.sh, JOBS=5, with other macro runs on the machine): 56 runs,
every block's shortest bench at the seven crossings of crossings/crossings.toml, each ran and
met every row it carries (docs/crossings.md, generated from the runs' logs). The slowest read
is ss at 1.62 V, -40 C with low res and cap, 2.845 ns on the extracted tiles (the same as ss,
-40 C at nominal res and cap); the least far-pair difference at SAE 620 mV (tt, 1.62 V, 125 C);
the hold SNM at the crossings 448.6 mV or more (mismatch off). At -40 C the clamped VVDD still
moves 47 to 71 mV between gmin 1e-15 and 1e-14 (hold_gmin, listed in signoff/pending).

### Layout (the column tile, the replica column, the array)

Failures met while drawing (details, with the checks and the extracted capacitances, in
docs/notes-layout.md):
- **Two header fingers shorted** (LVS). Cause: one poly rectangle for a gate and its contact
  swallowed the next gate. Fix: each gate covers its strip; a poly bridge joins the contact.
- **A mended cell still failed LVS.** Cause: Magic reloaded the previous build's .mag from
  build/layout/. Fix: one Magic session draws every cell into an emptied folder.
- **"circular structure".** Cause: the part scripts and col_tile.tcl shared the Tcl variable
  `cell`. Fix: the tile's own name.
- **Supplies joined only through the wells** (LVS). Fix: metal-4 VDD and VSS straps with a via
  stack on every rail.
- **DRC on the straps and the header** (metal-3 landing under minimum area, via2 enclosure, tap
  and gate-contact spacing). Fix: larger landings, 0.34 um EN_B lines, strips placed afresh.
- **The first tile bench read nothing at ss, -40 C.** Cause: the long-L precharge brings a
  discharged bit line back only to 0.66-0.73 V in 2 ns. Fix (bench): cells written first, 10 ns
  of precharge, about what a 20 ns cycle leaves.


### The margin-and-yield model (suksleep/model.py)

How it is built: each butterfly lobe (and each write side) is linear in the six devices' Vth
shifts; the nominal lobes and the sensitivities come from the cell bench's own circuit
(benches/lib/cell_fixture.spice) at the run's corner, with mismatch turned off
(`alterparam mc_mm_switch = 0`, `reset`) and each device's delvto moved by +-1 sigma
(central difference; the mirror gives the second half's from the first's, lobes exchanged,
which a shift of PD2 against PD1's mirror confirmed to 0.15 mV at tt). Sigma of each device's
Vth is the kit's own expression evaluated for its W and L: in the kit's nfet the draw sits
inside the geometry factors, in its pfet outside them (tests/test_model.py holds both forms on
a made-up kit). The bit cell's six devices carry no mismatch term but delvto, so the straight
line is the whole of the mismatch; what it leaves out is curvature.

Checks (signoff sim, tt/ss/ff/sf/fs, 40 samples each, before the 200 of CI): the model's
read-SNM mean less the sample mean -0.11 to -0.89 mV (model_rsnm_error, limit +-10 mV); model
sigma 8.56 to 9.66 mV against 8.56 to 10.37 mV from the samples; the straight line at each
sample's own shifts within 2.24 mV of that sample's SNM (rsnm_lin_err_mv, at ss; 0.25 mV at ff).
Each sample's own read SNM in the model bench equals the cell bench's for the same seed (tt,
samples 1 and 2: 378.52 and 358.04 mV in both): the row compares the model with the very
Monte Carlo that the rsnm rows judge.
Against the CI run's Monte Carlo (0584f37): read mean - 5 sigma 253.8 mV (model) and 252.9 mV
(200 samples) at sf; write margin 429.5 and 428.7 mV at fs. Table: docs/model.md
(`make model-table`).
- **The model's hold SNM read up to 77 mV high at 125 C.** Cause: its first column asleep had
  only the tile's parts; without the sleeping column mux and periphery header on the bit lines
  (which the hold bench has), their leakage was missing and the clamp sat higher (tt, 125 C:
  1.536 V against the bench's level). Fix: the model's column carries them as the hold bench
  does; after, hold SNM mean - 5 sigma within 9.4 mV of the Monte Carlo at 125 C and within
  16.4 mV at -40 C (clamp at tt, 125 C 1.411 V); its sigma runs up to 28 % low (fs, -40 C).

With 200 samples at each corner (`signoff sim signoff/suksleep.toml model --samples 200 -j 3`,
as CI runs it): model_rsnm_error -0.475 to -0.620 mV at the five corners; 1,005 runs in 7.5
minutes on three cores, 21.5 CPU-minutes.

Cost: a sample run is one ngspice run of 14 DC sweeps (the sample's butterfly and the nominal
in 5 mV steps, six shifted butterflies in 10 mV steps: both signs on one grid, so the
interpolation's small bias cancels in the difference), about 1.1 s of ngspice and 0.3 s of
Python; 1,000 samples in CI, about 25 core-minutes. The nominal runs add write margin (seven
pairs of write sweeps), the aged cell and hold (a column's operating point at gmin 1e-15, then
seven hold butterflies): about 7 s each.

Failures met:
- **The nominal delvto was lost after the first sweep.** Cause: a `let` vector lives in the
  current plot, and each `dc` makes a new one. Fix: the values are kept in `set` variables.
- **The nominal butterfly ran in 10 mV steps.** Cause: the step was chosen by the run tag's last
  letter (p or m for the shifted runs), and "nom" ends in m. Found on reading the deck. Fix: the
  tag "nom" picks 5 mV.
- **A planted fault aimed at a goal made signoff rerun the whole specification.** With the bit
  cell's pull-down and pass-gate widths exchanged, the read SNM falls (nominal 155.6 mV at tt,
  78.2 mV at ff, against 373 and 329 mV) but every Monte Carlo mean row (>= 50 mV) still holds;
  only mean - 5 sigma falls below 50 mV (a goal). `signoff run --only faults` with
  `fails = "goals:rsnm_m5s_ff_mv"` began a clean run of every row, the function benches first,
  and was stopped. Fix: the fault aims at the project row model_rsnm_m5s (the model's read SNM,
  mean - 5 sigma >= 50 mV, five nominal runs): -2.39 mV at ff under the fault, caught.

### Hand-kept periphery schematics (DR-19)

ctrl, dffr, row_decoder and the top are hand-kept hierarchical schematics of the gate cells
(docs/notes-schematics.md: netlists equal device for device and net for net; function at tt,
pattern 1, the same 64 words; access at tt within 0.06%). Failures met: parameters missing from
a leaf's `.subckt` line (xschem writes them only for a child; the netlist rule adds the
symbol's defaults); a listed parent's children written twice (row_decoder is now `.include`d by
the macro decks, not listed). Found on the way, not mended: the standby figure moved from
0.14352 to 0.15235 uA at ff, 125 C with nothing changed but the order of nodes. Its total is
the mean of the supply current through the package over a window, and that mean swings by
about 0.03 uA between 5 ns windows of one run while the headers' and clamps' copies hold
within 2%: its last digits are the solver's. The limit is 2 uA; a steadier measure (the split's
copies summed) is left for later.

### CI time, a further attempt (DR-17)

- **trtol = 20 in the function bench, with the sense amplifier that decides at SAE.** Private
  `signoff sim` runs (2026-12-25, function at tt pattern 1 and sf pattern 4, each beside the same
  deck at the kept settings, four runs at once): about 1.65 times as fast (tt: cycle 120 of 129
  where the kept deck had reached cycle 72), but 22 words of 64 read wrong at tt (word 0 written
  0, read 15) and 43 lines WRONG at sf, where the kept settings read every word right. The
  truncation-error tolerance sets whether the array is written and read right: rejected, the
  function bench keeps trtol's default. The four runs were stopped there.

### No sleep operating point at ff, 1.98 V, -40 C

- **Symptom** (characterisation runs outside CI, docs/char.md: standby and access at ff with
  `--at temp=-40`): "no sleep operating point was found". Gmin stepping with gmin divided by at
  most 2 a step (gminfactor 2, chosen for sf, -40 C) settled a mid-level point that
  benches/lib/sleep_op.ngs refuses (die VDD 0.754 V through the package, VVDD 0.750 V, the stored
  1 at 0.118 V: every node near mid-rail, crowbar currents); source stepping then failed and
  ngspice's transient operating point flipped the cells. No earlier run had reached this point:
  the locked corners are cold only at 1.62 V, the crossings at ff 1.62 V and fs 1.98 V.
- **Attempts** (private runs of the bench's own deck, 2026-12-26): source stepping in 100 steps
  failed; itl1 = 1000 with gminfactor 2 settled the same point; gminfactor 10 (ngspice's
  default) found the true point (VDD 1.98 V, VVDD 1.608 V, cells held). Put after source
  stepping, it was reached but the run was void: a failed source stepping prints errors, and
  signoff voids a run on any ngspice error.
- **Fix**: the macro benches (function, access, standby, wake, power) try gmin stepping with
  factor 2, then with factor 10, then source stepping. Every accepted point in the CI runs so
  far came from the first try, so no locked corner's figure moves. After: access at ff, 1.98 V,
  -40 C 1.4225 ns, 0 errors, bl_diff 1,038 mV; standby there -0.0036 uA, a figure below the
  bench's resolution (see the standby note above). The case is kept as the project row
  access_ff_cold.
- **Also met**: running two extra macro runs beside CI's eight put the machine out of memory
  (23 GB; a macro run takes about 2.5 GB): the kernel killed one of CI's wake runs and one of
  ours. That CI run was stopped and run again with nothing beside it.

### CI run on c8f1527 (the model, four faults, the hand-kept periphery)

`bash .ci/run` on a clean clone, `../shared` beside it, empty HOME, 8 cores, nothing else
running: 61.5 minutes (3,691 s; signoff's spec group 3,552 s), suksleep SIGNOFF OPEN (spec 63 of
64: hold_gmin listed), goals 20 of 20, faults 3 of 3 (118 s), tiles SIGNOFF PASS. Simulation
from the runs' file times, about 405 core-minutes: function 219 (13 runs, 13.7 to 19.3 minutes;
pattern 5 started at 45.5 minutes, after the locked rows, and ran its last 12 minutes nearly
alone), hold 56 (2,000 samples), access 29 (8 runs, access_ff_cold included), wake 28, power 26,
model 21 (1,005 runs), cell 17, sense_amp 7, standby 2. The figures equal those of the runs on
0584f37 and 7d28023 but standby (0.1524 uA, the solver's digits) and the new rows
(model_rsnm_error -0.475 to -0.620 mV, model_rsnm_m5s least 253.8 mV, aged_rsnm_m5s 289.3 mV,
access_ff_cold 0). A first try of this run, on 440e879, was stopped at 50 minutes: two more
macro runs beside it put the machine out of memory (above).
- **The project's rows included before the locked limits did not move the pattern-5 run.** To
  let it start with the other function runs, signoff/suksleep.toml was made to include
  signoff/parts/rows.toml first (2026-12-26); in the CI run started on that commit the first
  eight runs were again the locked function rows (tt patterns 1 to 4, ss and ff patterns 1 and 4),
  so signoff does not take the include order for the start order. That run was stopped at three
  minutes and the change reverted.

### The sleep operating point's cost, and the address check split (DR-17)

- **Each macro run spent about a minute on its operating point.** Found by timing the function
  deck of the c8f1527-era CI run (pattern 5, tt, first 17 cycles; private runs with signoff's
  `.spiceinit`, three at once, 2026-12-26): the transient took 126 s, the DC sleep operating
  point before it 57 s in 327 Newton iterations, about 170 ms an iteration against about 9 ms in
  the transient. A plain `op` on the same circuit took 2.6 s. `perf` put 52 % of that
  operating point's time in one loop in the matrix load, with a matrix-element search below it:
  ngspice applies each `.ic` (without uic) at every iteration of a transient's operating point
  by clearing that node's matrix row, a search over all of the circuit's nodes, so the cost
  grows with the 256 held nodes times the macro's nodes. It is paid by every macro run (about
  45 operating points in CI: 13 function runs, pattern 4's two, 8 access, 5 wake with two each,
  5 power, the standby run and its fault).
- **Fix:** benches/sleep_checkerboard.spice (written by scripts/nodesets.py) holds each cell's
  low storage node with a switch to VSS instead of `.ic`: closed while the operating point is
  solved, open from 1 ps into the transient, Ron 1 ohm, Roff 1e18 ohm; its control is 0 V at
  time 0 so that source stepping keeps it closed. The point is the same: at tt VDD 1.8 V, VDDP
  1.2681e-7 V, VVDD 1.50721 V with both (the held node at 5.6e-13 V against 0). After: the
  operating point in 4.6 s (388 iterations), the transient's time points the same (1,978
  accepted and 589 rejected against 1,965 and 589). ff, 1.98 V, -40 C still needs the second
  try (gminfactor 10), as before; ss and sf at -40 C and fs at 125 C take the first (standby
  bench, signoff sim).
- **Figures, before and after** (signoff sim, tt, 2026-12-26; before = 3e87b11 with `.ic`):
  access 1.9334 / 1.9333 ns at 27 C, 1.9251 / 1.9251 ns at -40 C, 2.0018 / 2.0019 ns at 125 C;
  far BL difference 801.6 / 801.6 mV, 1,028.8 / 1,037.2 mV at -40 C (0.8 %), 664.8 / 664.8 mV at
  125 C. Standby at ff, 125 C: 0.15235 / 0.14469 uA (array 0.1069 / 0.1065, periphery 0.0004 /
  0.0004, always-on 0.0450 / 0.0378 uA): the always-on share moves by 7 nA, as it moved
  between earlier runs of one circuit (0.1435 against 0.1524 uA total); at ff, -40 C the bench
  reads -0.0036 / -0.0045 uA, below its resolution both ways. Function at tt, all six
  patterns: every word read right (patterns 1-3 64 words, 4 132 words, 5 and 6 32 each).
- **The address check started last and ran alone.** Signoff starts the locked limits' rows
  before every included part's (the include order was tried, above), so the project's
  address-pattern run (129 cycles) started about 45 minutes into CI and ran its last 12 minutes
  nearly alone. It is now two runs, patterns 5 and 6: both write all 64 words, then 5 reads
  words 0-31 and 6 words 32-63 (97 cycles each). Together they read every word after every
  write, as the one run did, so an aliased write or read is still seen; they cost about 65
  cycles more, and end about a quarter sooner. At tt: 0 bits wrong in both (32 words each).
- **Whole CI run on a clean clone of 53fe61a** (the two changes above; `bash .ci/run`,
  `../shared` beside it, empty HOME, 8 cores, nothing else running, 2026-12-26): 58.6 minutes
  (3,513 s; signoff's spec group 3,417 s, faults 71 s against 118-135 s before), suksleep
  SIGNOFF OPEN (spec 63 of 64, hold_gmin listed; goals 20 of 20; faults 3 of 3), tiles SIGNOFF
  PASS. Every figure within 0.03 % of the run on 0e44bde but standby (0.1447 against 0.1524 uA,
  the always-on share, above) and active current (121.773 against 121.735 uA); pattern 6 is
  new (0 bits wrong). Simulation from the runs' file times, about 390 core-minutes: function 241
  (14 runs; tt patterns 1-3 17.8-18.1 minutes, pattern 4 20.0, ss 18.1 / 20.5, ff 16.4 / 18.7,
  sf 18.2 / 19.6, fs 15.3 / 16.9 for patterns 1 / 4; patterns 5 and 6 11.4 and 11.5 minutes,
  started at 45.4 minutes), hold 57, access 24, power 21, model about 21, cell 19, wake 18,
  sense_amp 8, standby 1. The machine ran slower that day: pattern 1 at tt took 17.9 minutes
  against 15.7 in the run on 0e44bde, with one 55 s operating point less. Against DR-17's
  60 minutes: met, by 1.4 minutes; against DR-8's 240 core-minutes and 15 minutes a run: not
  (signoff/pending: ci_budget).

### The function bench's sensing window: a read decided by the time step (DR-17, DR-14)

- **Symptom.** Trying looser settings for the function bench's transient (private runs of the
  generated deck of 53fe61a: pattern 5 at tt, its first 17 cycles, fast wake, words 0-7 written
  and read back; eight runs at once, 2026-12-26), three of seven read word 7 as 8 (every bit
  inverted) where the CI settings read 7: reltol 3e-3, trtol 10, and xmu 0.45. The write was
  right (the four cells of word 7 held 0111 until the read). Method gear, TMAX 5 ns and itl4 30
  changed nothing or cost more.
- **Cause, from the waveform** (word 7's cells, WL[1], RWL, RBL, PCH_B, SAE, SBL/SBLB[0],
  DO[0], DO[3], Q saved): with the CI settings the read's word-line rise, SAE's rise and the
  latch's decision fall in the nanosecond from 0.9 to 1.9 ns after the clock edge, which held
  only 5 time points, about 200 ps apart; at reltol 3e-3 the step there was 296 and 327 ps, SAE was at 1.48 V with SBL[0] 340 mV
  above SBLB[0], and the latch had already settled the wrong way at that point (DO[0] 0, DO[3]
  1.49 V). The decision was the integrator's, not the circuit's. The sense amplifier's and the
  output latch's nodes hold a few femtocoulombs, below ngspice's default chgtol (1e-14 C), so
  their truncation error was judged against chgtol and allowed the long steps. The runs of
  every CI so far read every word right at reltol 2e-3 (and at 1e-3 with TMAX 0.5 ns, DR-17
  above), but with the decision resolved by one or two steps; the access bench, whose step is
  capped at 50 ps, shows the order of events (project row access_do_before_sae, 0).
- **Runs** (transient time for the 17 cycles, from batches of two to eight runs at once, so
  within about 10 %; points from 0.9 to 1.9 ns after word 7's read edge; largest step there; word 7):

  | reltol, chgtol (C) | transient | points | largest step | word 7 |
  |---|---|---|---|---|
  | 2e-3, 1e-14 (CI until 53fe61a) | 142 s | 5 | 210 ps | right |
  | 3e-3, 1e-14 | 116 s | 3 | 327 ps | wrong (8) |
  | 2e-3, 1e-16 | 256 s | 49 | 35 ps | right |
  | 3e-3, 1e-16 | 209 s | 40 | 38 ps | right |
  | 4e-3, 1e-16 | 165 s | 34 | 51 ps | right |
  | 5e-3, 1e-16 | 163 s | 29 | 52 ps | right |
  | 7e-3, 1e-16 | 127 s | 19 | 97 ps | right |
  | 1e-2, 1e-16 | 112 s | 12 | 104 ps | right |
  | 5e-3, 1e-15 | 98 s | 9 | 142 ps | right |
  | **3e-3, 1e-15 (kept)** | 145 s | 17 | 77 ps | right |

- **Fix.** The function bench sets chgtol 1e-15 C, so that those nodes' own charge sets their
  error, and reltol 3e-3, which with it costs what reltol 2e-3 did (145 against 142 s): the
  sensing window now has 17 points instead of 5, at most 77 ps apart. The tighter settings above
  (down to 20 ps steps) read the same words. Not chosen: reltol 4e-3 or 5e-3 with chgtol 1e-16
  (about 50 ps steps, 15 % dearer: CI would pass 60 minutes again on a slow day), 7e-3 and 1e-2
  (a Newton tolerance of 13 to 18 mV on a 1.8 V node), 5e-3 with 1e-15 (142 ps steps).
- **After** (signoff sim of the function bench with these settings, 2026-12-26, the tree of the
  commit after 53fe61a): tt patterns 1 to 6 and fs patterns 1 and 4, every word read right (64,
  64, 64, 132, 32, 32; fs 64 and 132), the same lines as the CI run on 53fe61a. Not run with
  these settings outside CI: ss, ff and sf. Also met: `signoff sim function --corner fs` started
  all six patterns beside the six at tt; the kernel killed three runs for memory (a macro run
  takes about 2.5 GB of the machine's 23 GB), and they were rerun one pattern each.
- **Whole CI run on a clean clone of fb66034** (these settings; the same way, 2026-12-26): 68.3
  minutes (4,096 s; spec group 3,994 s, faults 78 s), the same verdicts as on 53fe61a and every
  one of its 919 figures equal (function: 0 bits wrong in all 14 runs). Simulation from the
  runs' file times, about 470 core-minutes: function 290 (tt patterns 1-3 21.0-21.4 minutes,
  pattern 4 23.7; ss 21.2 / 23.2, ff 20.8 / 22.7, sf 22.1 / 24.6, fs 19.4 / 21.5 for patterns
  1 / 4; patterns 5 and 6 13.8 and 13.5, started at 52.7 minutes), hold 59, access 28, power
  26, wake 22, model about 21, cell 18, sense_amp 8, standby 1. Function runs took about a fifth
  longer than on 53fe61a, but so did the access (28.4 against 23.8), power (25.9 against 21.2)
  and wake (21.5 against 17.5 core-minutes) runs, whose decks did not change, while the small
  hold and cell runs did not: the machine ran slower for the large runs, and the new
  tolerance's own cost is not separated from that (the 17-cycle trial above put it level; the
  validation runs, eight at once, took about a fifth longer than CI's function runs on
  53fe61a). Against DR-17's 60 minutes: not met (signoff/pending: ci_budget). The resolving
  settings are kept: a faster CI whose reads the integrator decides is not a check.

### Pattern 4's mode-change reads and the address check (DR-23, DR-22)

- **The reads after a mode change could not fail (DR-23).** Symptom (design review: pattern 4
  at tt on a copy whose sequencer dropped QEN with READY): 0 bits wrong. Cause: each read that
  followed a mode change expected 0000 (the checkerboard's word 0 after each wake, word 5 on the
  SLEEP edge, and words 9, 8 and 10 after the SLEEP-edge write of word 9 to 0000), and Q is 0000
  whenever such an access is lost, since DO is reset and Q = DO AND QEN while QEN is low. Fix:
  pattern 4 starts from a DC sleep operating point that holds the address pattern, word A =
  A[5:2] xor A[1:0] xor 1010 (benches/sleep_address.spice, written by scripts/nodesets.py), and
  its SLEEP-edge write puts the inverse of word 9 over it. The reads after a mode change now
  expect:

  | read | run, cycle | word | expects | read before it |
  |---|---|---|---|---|
  | first after the fast wake | 1, 1 | 0 | 1010 | none (Q at 0000) |
  | on the SLEEP edge | 1, 65 | 5 | 1010 | 0110 (word 63) |
  | after the SLEEP-edge write (0110 over 1001) | 1, 71 | 9 | 0110 | 1010 |
  | | 1, 72 | 8 | 1000 | 0110 |
  | | 1, 73 | 10 | 1010 | 1000 |
  | first after the soft wake | 2, 4 | 0 | 1010 | none (Q at 0000) |

  The bench exits with an error if a schedule makes such a read expect 0000 or the word read
  before it. Without the constant 1010, words 0, 5 and 10 would hold 0000. The constant also
  makes bit 0 of column 0 the row's parity, so the two cells that benches/lib/sleep_op.ngs reads
  (column 0, rows 1 and 0) hold 1 and 0 in both stored patterns: the access, standby, wake and
  power benches keep the checkerboard, and their figures stand. Pattern 4 keeps its 142 cycles
  (74 in the first transient, 68 in the second).
- **Runs** (`signoff sim signoff/suksleep.toml function --corner C --at pattern=4 -j 1`, the tree
  of commit 2b8d604, extracted tiles; 2026-12-26, with other workers' macro runs on the machine,
  seven to eight at once): tt 0 of 528 bits wrong (132 words, 27.4 minutes); ss 0 of 528 (25.6
  minutes); fs 0 of 528 (24.5 minutes). Not run outside CI: ff and sf. Pattern 1, which now
  starts from the address pattern too and so flips 96 cells with its writes where it flipped
  none from the checkerboard, on the tree of fa17994: tt 0 of 256 (22.9 minutes), fs 0 of 256
  (20.9 minutes); patterns 2 and 3 and the other corners not run outside CI.
- **The test of DR-23.** tests/cases/seq_slip/qen_ready.patch (qen = ready) applied to a scratch
  copy of the same tree, `make seq-netlist` there, then pattern 4 at tt as above: errors = 2,
  one word wrong, the SLEEP-edge read of word 5 (run 1, cycle 65) read 0000 for 1010, so
  function_tt, function_all and function_address missed (26.7 minutes). Every other read was
  right, the SLEEP-edge write of word 9 included: WEN falls 1.6 ns after the edge, long before
  READY does. The slipped sequencer synthesises to one kit cell that the product's
  does not use (sky130_fd_sc_hd__o22ai_1), which the copy's signoff/parts/seq.toml declares.
- **Waveforms** (scratch copies of the same two trees whose function deck saves the read path
  and writes it out, pattern 4's first transient only, tt; times after the clock edge). Without
  the slip, the SLEEP-edge read of word 5: CS[1] rises at 0.65 ns, WLEN 0.70, WL[1] 0.99, RBL
  falls 1.05, SAE rises 1.34, bit 0's latch node SA falls 1.50, DO[3] rises 1.69 and DO[2] falls
  1.82, Q reads 1010 from 1.95 ns; READY falls at 10.27 ns, QEN stays high, and Q is 1010 at the
  sample (19.75 ns). With the slip, the same read is right on Q from 1.96 ns, then QEN falls at
  10.28 ns, Q goes to 0000 at 10.45 ns and RST_B resets DO at 11.16 ns: Q is 0000 at the sample.
  The first read after the fast wake (word 0) and the read of word 9 after its SLEEP-edge write
  follow the same order (WL 1.0 ns, RBL 1.06, SAE 1.35, DO 1.70, Q 1.88 ns) and read 1010 and
  0110. Seen on the way, not pursued: the gated periphery's low nodes (WLEN, SAE, RST_B) drift
  to about -0.2 V by the end of each 20 ns sleep of the first transient and return to 0 V at the
  wake edge (-0.03 V at the first wake, from the DC point); no access is affected.
- **The address check folded into pattern 4 (DR-22).** Patterns 5 and 6 (D = A[3:0] xor
  {0,0,A[5:4]} written to all 64 words and read back in two runs of 97 cycles at tt, about 27
  core-minutes of CI) are gone, and the project row function_address judges pattern 4 at every
  corner, the runs that function_all makes anyway. Their cases and what covers each now:

  | case | covered by |
  |---|---|
  | a read that reaches another row | pattern 4 at every corner: the 16 rows of a column address hold 16 different words, so a read of any other row is wrong; row_decoder_one_hot (one word line for each row address); ctrl_registers (RA[3:0] = A[5:2]) |
  | a read that reaches another column | pattern 4: the 4 column addresses of a row hold 4 different words; ctrl_cs_one_hot (one CS for each column address, reads and writes) |
  | a write that reaches another word | row_decoder_one_hot and ctrl_cs_one_hot (the reads' decoding); ctrl_write_column (through the four colmux_wd, each write pulls the addressed column's line of each bit and no other of the 32 bit lines); pattern 4's SLEEP-edge write of word 9, read back beside words 8 and 10 |
  | every word read back after all the writes | patterns 1 (every corner), 2 and 3 (tt). They now start from the address pattern too, so a write lost in pattern 1 shows in 96 of its 256 bits, where the checkerboard start held exactly what pattern 1 writes; between them patterns 2 and 3 see a lost write in every cell, as before |
  | swapped data bits | pattern 4: each pair of bits differs in 32 of the 64 words (DO to Q, every corner); ctrl_registers (DI[3:0] = D); ctrl_write_column (the line pulled follows each bit's data); the SLEEP-edge write of 0110 read back |

  That last row held only on the read side: every word written at transistor level was a
  palindrome, so DI reversed at the top passed (DR-34; the one-hot writes below).

  The row_decoder bench printed decoder_errors before, but no row judged it, so CI never ran
  it; it counts, for each of the 16 row addresses in turn, a selected word line that stays below
  0.9 VDDP, any other that passes 0.1 VDDP in the slot, and every word line or slot not measured,
  so a clean count means exactly one word line for each address. The block rows run at every
  corner: row_decoder_one_hot 0 (256 word lines compared, 16 slots timed), ctrl_cs_one_hot 0
  (40 selects), ctrl_registers 0 (64 bits), ctrl_write_column 0 (256 lines) at tt, ss, ff, sf
  and fs (`signoff sim ... row_decoder -j 1` and `... ctrl -j 1`,
  commit fa17994; 103 s for the five row_decoder runs, 557 s for the five ctrl runs). In the
  ctrl bench a written line falls to -0.06 V and every other line stays above 1.76 V at tt.
- **The block benches catch what they are for** (scratch copies of the decks signoff wrote at
  tt, run with ngspice; not in CI): RA[0] and RA[1] exchanged at the decoder's inputs gave
  decoder_errors 20; CS[1]'s NAND3 given A[0]'s complement (so that it decodes column 0) gave
  cs_errors 4 and line_errors 8; the A[2] and A[3] registers, and the D[0] and D[1] registers,
  exchanged gave bit_errors 36 and cs_errors 16.
- **The ctrl bench's first window was wrong.** It judged the column selects from WLEN's rise
  and read the selected CS as low as 1.47 to 1.61 V in four cycles: CS and WLEN both rise about 0.6 ns
  after the clock edge at tt, CS about 80 ps ahead. The array sees the access from the word
  line's rise, so the window now opens at the addressed word line's 50 % (the bench's word lines
  carry no array and rise early, so the window opens early); the selected CS then holds above
  1.79 V.
- **Cost.** CI loses the two 97-cycle function runs and gains five ctrl runs (about 1.9 minutes
  each on a full machine) and five row_decoder runs (about 20 s each): about 16 core-minutes
  less.

### The macro benches' cost on a slower machine (DR-22)

The locked rows fix the work: 1,613 function cycles, 2,000 hold samples, 1,000 cell and 1,000
model samples, and the macro benches at every corner. What follows cuts the cost a cycle and a
run, and leaves every row, pattern, corner and case in place.

- **Where a function cycle's time goes.** The case: the function deck of tt with a schedule of
  17 cycles (fast wake, words 0-7 written with D = A, read back), the case in which reltol 3e-3
  with chgtol 1e-14 had read word 7 inverted; private ngspice runs of the deck that signoff
  wrote, with `rusage all`, three to eight at once on this machine, 2026-12-26. At the settings
  of fb66034 (reltol 3e-3, chgtol 1e-15, trtol 7, TMAX 2 ns) it took 2,722 time points (2,142
  accepted, 580 rejected), 160 a cycle, and 10,951 Newton iterations, 4.0 a point; device load
  was 73 % of the analysis, factorisation 13 %, truncation 4 %, and the matrix has 16,467
  equations, about five a transistor, since the kit's model carries a body-resistance network
  (rbodymod = 1) and source and drain series resistance (rsh times nrd). The accepted points lie
  53 a cycle in the 3 ns after the rising edge (the access), 29 around the falling edge (ctrl's
  registers and the sequencer's falling-edge flop, with the die's VDD ringing 10 mV peak to peak
  there), and 36 in the quiet rest, where the step stays near 400 ps while the package rings
  down. With the package's L cut to 2 pH (no ring) the case took 1,917 points and 8,906
  iterations: the ring costs about 30 % of the points.
- **Settings that gave nothing** (same case, each beside the kept settings in one batch): abstol
  1e-9 A (182.6 against 183.4 s), vntol 1e-4 V (5 % fewer iterations, no time), device bypass
  off (12 % slower, so bypass stays), gear integration (4,477 points, 64 % more).
- **Settings that lost the read's decision.** trtol 10: 1,891 points (30 % fewer), but 11 time
  points from 0.9 to 1.9 ns after word 7's read edge, the longest 106 ps. trtol 10 with chgtol
  3e-16 and 1e-16: 16 and 29 points in that window, and 2,556 and 3,131 points in all, so
  nothing gained. A clock without PWL corners (edges of the same 100 ps from a behavioural
  source, tanh-shaped): 1,694 points (38 % fewer) and 7 of 8 words read wrong, with 3 points
  300-400 ps apart in those reads' windows. So the clock's and inputs' corners, after each of
  which ngspice restarts from a step a tenth of the way to the next corner, were what kept the
  step short into every read's decision; the truncation-error estimate alone does not, since a
  latch's difference grows from millivolts.
- **A step guard that ngspice did not follow.** A sine of 2 GHz, then 4.6 GHz, into 1 pF from a
  behavioural source, gated to each access's window, meant to hold the step there: no time point
  more (window 6 to 9 points, the longest step 168 ps). In a deck of its own, a 4.6 GHz sine into
  an RC took 48 points in 60 ns at reltol 3e-3 and trtol 14, and 2,095 at the defaults: the
  truncation-error estimate is fooled by a sine sampled too coarsely from the start. Rejected.
- **Kept: corners through every access, trtol 14.** benches/lib/guard.ngs puts PWL corners on a
  source of the bench's own (vguard, into 1 kohm, nothing else connected) from 0.8 to 2.55 ns
  after the edge of every access, 250 ps apart, which covers the word line, SAE and the output
  latch at every corner; the rest of the cycle then runs at trtol 14. Corner trains tried on the
  17-cycle case (accepted points a write cycle and a read cycle; points from 0.9 to 1.9 ns after
  each read's edge, fewest, and the longest step there; transient time, and the time of the
  fb66034 settings in the same batch):

  | trtol, corners | write cycle | read cycle | read window | transient |
  |---|---|---|---|---|
  | 7, none (fb66034) | 118 | 122 | 15, 81 ps | |
  | 7, reads only, 0.8-2.6 ns every 200 ps | 118 | 157 | 37, 71 ps | 2,970 points in all (9 % more) |
  | 14, reads only, 0.8-2.6 ns every 200 ps | 73 | 114 | 29, 82 ps | 156.4 s against 200.6 s |
  | 14, every access, 0.8-3.0 ns every 200 ps | 124 | 123 | 28, 83 ps | 192.1 s against 208.1 s |
  | 14, every access, 0.9-2.1 ns every 300 ps | 94 | 98 | 25, 105 ps | 163.4 s against 200.6 s |

  Writes get the corners too: without them a write's window held 5 to 10 points, up to 200 ps
  apart. Each corner costs about four points (the restart at a tenth of the spacing and its
  doublings), so the train is as short and as sparse as the sensing at the slowest corner allows.
  The function bench now prints sense_points (the fewest points from 0.9 to 1.9 ns after any
  access's edge) and sense_step_ps (the longest step from 0.8 to 2.6 ns), and the project rows
  function_sense_points (at least 17, every function run) and function_sense_step_ps (reported)
  hold them in CI. benches/lib/window.ngs and guard.ngs have known-answer tests in
  tests/test_ngs.py.
- **The kept settings on whole runs** (`signoff sim signoff/suksleep.toml function --corner C
  --at pattern=N`, 2026-12-26, five to seven macro runs on the machine; corners 300 ps apart from
  0.8 to 2.6 ns): tt pattern 1, 19.0 minutes, 0 of 256 bits wrong, sense_points 20,
  sense_step_ps 154; tt pattern 4, 21.0 minutes, 0 of 528, 21 and 154 ps, where the same
  pattern 4 at fb66034's settings, started with it, took 25.0 minutes and read the same 132
  words (commit dbaafe8's tree, the checkerboard start); ss pattern 1, 17.6 minutes, 0 of 256,
  18 points and 149 ps; sf pattern 4, 22.0 minutes, 0 of 528, 20 points and 123 ps (the merged
  tree, pattern 4's address pattern).
- **The order of events at ss, -40 C** (the 17-cycle case on the merged tree with SAE, SA and
  SAB of bit 0, DO[0], WL[0], WL[1] and RBL saved; times after each read's clock edge): the word
  line crosses half the supply at 1.44 to 1.53 ns, SAE at 1.95 to 2.04 ns, SA and SAB stand half
  the supply apart at 2.21 to 2.30 ns, and Q reads every word right. From SAE to that split the
  steps were 10 to 100 ps (six to nine points). With corners 300 ps apart the case held 18
  points from 0.9 to 1.9 ns, close to the row's 17, since at ss the access comes later in the
  cycle; 250 ps apart it holds 22 (the longest step in the span 122 against 139 ps) for 3.4 %
  more iterations, and the bench keeps 250 ps.
- **Access, power and wake: chgtol 1e-15 and a longer step cap.** They ran with the step
  capped at the 50 ps TSTEP and chgtol at its default. A tight run of the access bench at tt
  (reltol 1e-4, chgtol 1e-16, 20 ps cap; 14,059 points, 13 minutes) read t_access 1.8827 ns,
  bl_diff 771.1 mV and the far swing 1,534.3 mV. Against it (`signoff sim`, then the decks it
  wrote rerun with the settings changed, 2026-12-26):

  | access at tt | t_access_ns | bl_diff_mv | far swing (mV) | iterations |
  |---|---|---|---|---|
  | 50 ps cap, chgtol 1e-14 (fb66034) | 1.9333 | 801.6 | 1,542.7 | 11,676 |
  | 1 ns cap, chgtol 1e-14 | 2.0407 | 867.4 | 1,551.4 | 6,024 |
  | 200 ps cap, chgtol 1e-14 | 2.0408 | 867.8 | 1,551.4 | 5,756 |
  | 50 ps cap, chgtol 1e-15 | 1.9032 | 785.6 | 1,536.3 | 13,893 |
  | **1 ns cap, chgtol 1e-15 (kept)** | 1.9035 | 785.5 | 1,536.1 | 8,887 |
  | 1 ns cap, chgtol 1e-15, reltol 3e-3 | 2.0317 | 850.9 | 1,553.6 | 4,668 |

  The 50 ps cap had only hidden chgtol's default: with chgtol 1e-15 the cap can go, and the
  figures move 1.5 % (t_access) and 2.0 % (bl_diff, 1.998 %) toward the tight run's, to within
  1.1 % and 1.9 % of it. At fs: 2.3660 to 2.3360 ns, 546.9 to 541.7 mV, 1,111.8 to 1,102.9 mV.
  Power, the same change: tt 121.773 to 121.577 uA and 44.02 to 43.59 mV of droop, fs 123.528
  to 123.273 uA and 43.42 to 43.37 mV, with 2,390 points in the window where there were 4,242.
  Wake needs a shorter cap: at fs the soft wake's peak read 0.6839 mA with a 1 ns cap, 0.6871
  with 200 ps, 0.6958 with 100 ps and 0.7047 with 50 ps (chgtol 1e-15 each), against 0.7043
  at fb66034's settings and 0.7039 mA in a tight run (reltol 1e-4, chgtol 1e-16, 20 ps cap):
  the peaks of the package's 0.8 GHz ring need steps near 100 ps. It keeps 100 ps: fs 3.309 /
  0.696 mA, 21.03 %, 3.95 ns against 3.338 / 0.704 mA, 21.10 %, 3.95 ns; tt 4.393 / 1.024 mA,
  23.31 %, 3.75 ns against 4.392 / 1.026 mA, 23.35 %, 3.75 ns; 10,189 iterations against
  14,753 at tt. Every figure moved less than 2 % at tt and fs; the standby bench (one run, 60 ns)
  keeps its settings.
- **The signed VVDD at the word line's rise (DR-28).** vvdd_wl_drop_mv kept only positive
  values and printed 0 at every corner. Signed, the access bench reads -26.3 mV at tt (27 C),
  -26.4 mV at -40 C and -25.9 mV at 125 C (`signoff sim ... access --corner tt`, commit
  dbaafe8's tree, the largest of the four accesses by magnitude): as the word line rises, the
  far column's VVDD stands 26 mV above the die's VDD, which dips with the access's current
  through the package while the column's capacitance holds VVDD. The row holds the droop (at
  most 20 mV) and the figure is printed signed, the largest of the four accesses.
- **The hold bench's cost a sample.** One sample at tt, -40 C, alone on the machine: 1.5 s, of
  which 0.8 s reading and expanding the netlist, 0.15 s for the tile's operating point, 0.23 s
  for it again at gmin 1e-14, 0.03 s for the cell's leakage point and 0.3 s for the two
  butterfly ramps. Tried: pinning the tile's VVDD and VDDP before the leakage point rather
  than after it. At ff, -40 C it left the separate hold cell metastable in two of three samples
  (cell_leak_na 3.97 nA, leak_qqb_ratio 0.008, where the unpinned point gave 6e-6 nA and 1.0):
  rejected. The 2,000 samples stay at about 1.5 to 2 s each.

### The header lines as the top wires them (DR-26)

- **The hdr_drv bench drove another circuit than the macro's.** It hung per_hdr's main device
  (240/0.3, about 0.63 pF of gate) on ENP_B, while the top puts it on EN_B[1], and loaded the
  finger lines with gates of the first cut's sizes. Rewired as the top is (17 header cells, the
  extracted tile's header-line wire, per_hdr on ENP_B and its line, sleep_hold, iso's clamps),
  the old driver gave EN_B[1] closing edges of 0.88 ns (sf) to 1.94 ns (fs) and opening edges
  of 1.18 to 1.63 ns, fingers 2 and 3 opening in 216 to 232 ps at ss and sf, and ENP_B closing
  in 0.86 ns at sf, under the 1 ns its long-L inverter is there for (hdr_drv bench, every
  corner, signoff sim on dc9be6f's circuit).
- **Where fast-wake read-ready goes.** The wake bench at ss with the sense nodes saved (a
  private rerun of its run.sp writing the fast wake's waveforms): the columns' VVDD is within
  20 mV of VDD about 4.5 ns after the edge, and the last node to settle is a bit line, which
  follows VVDD through the long-L precharge (1.52 V 4 ns after the edge, 6.2 ns to within
  20 mV). The header lines do not set the 6.2 ns, so faster lines could not shorten it much.
- **Attempt 1: a fast line of its own for the main periphery header (withdrawn).** A two-stage
  driver from EN_B[1] (ENPM_B, 16/0.15 pull-down) closed it in 136 to 177 ps. Wake bench,
  every corner: soft wake 40.2 % tt, 49.5 % ss, 40.6 % ff, 47.7 % sf, 42.7 % fs of fast wake
  (fast 8.37 mA, soft 3.36 mA at tt); fast-wake ready 6.15 ns at ss. Cause: that gate takes
  about 1 pC from the supply (0.63 pF over the full swing), twice the array's whole wake
  charge, and a 150 ps edge draws it as a spike, in the soft wake's second stage as in the
  fast wake.
- **Kept: ENPM_B closes the main periphery header over 1.25 to 2.9 ns.** The second stage's
  pull-down is 1.5/0.3; EN_B[1] now carries only the 17 finger-1 gates and closes in 82 to
  127 ps like EN_B[2] and EN_B[3] (pull-downs 2/0.15, pull-ups 6/0.15: every finger edge
  0.16 ns or less); ENP_B's pull-down is 0.42/1 (1.45 ns at sf). Rows hdr_* hold the edges at
  every corner. Wake bench (signoff sim, every corner, before on dc9be6f, after on the kept
  sizes): soft / fast 23.4 to 19.4 % tt, 27.2 to 22.9 % ss, 25.1 to 22.8 % ff, 29.5 to 24.7 %
  sf, 21.1 to 17.7 % fs; fast-wake ready 3.75 to 4.0 ns tt, 6.2 to 6.1 ns ss, 3.3 to 3.6 ns
  ff, 6.4 to 6.15 ns sf, 3.95 to 4.35 ns fs. Standby at ff, 125 C: 0.14469 to 0.14223 uA
  (always-on share 0.0378 to 0.0349 uA; the new first stage's pull-up has L 0.25, since a pfet
  off in sleep leaks 224 nA/um at L 0.15 and 0.03 nA/um at L 0.25 there).
- **Again with the sense amplifier's wider latch NMOS** (DR-28, docs/notes-sense.md; the gated
  periphery's capacitance grew a little): wake bench, every corner, one run at a time:
  18.6 % tt (fast 3.98 mA, soft 0.74 mA), 24.1 % ss, 21.8 % ff, 24.5 % sf, 17.6 % fs;
  fast-wake ready 4.05, 6.1, 3.6, 6.15, 4.35 ns. Standby at ff, 125 C 0.14281 uA.
- **The planted fault** tests/faults/per_hdr_gate_vss.patch now ties per_hdr's main device to
  VSS in place of ENPM_B. Applied to a copy and run at ff, 125 C (standby bench, signoff sim):
  861.0 uA, so standby_ua still catches it (not run through `signoff run --only faults`).
- **Function with both changes** (signoff sim, tt, one run each): pattern 1, 64 words, and
  pattern 4 (fast wake, read all, SLEEP-edge read and write, soft wake, read all), 132 words:
  0 bits wrong; 23 and 25 minutes. The function rows at the other corners were not run.
- **Cost.** The hdr_drv bench takes about 9 s a corner (five corners, one core); the wake
  runs took 13.2 minutes before and 13.8 after for five corners, two at once.

### The read margin's worst point and the fast, hot, low-supply crossing (DR-24)

- **Read SNM at sf, 1.62 V, 125 C**, the cell rows' 200 samples and seeds (`signoff sim
  signoff/suksleep.toml cell --corner sf --at temp=125 -j 1`): mean 273.17 mV, sigma 9.487 mV,
  mean - 5 sigma 225.7 mV, against 252.9 mV at the locked sf, -40 C. Project rows
  rsnm_mean_sf_hot and rsnm_sigma_sf_hot (in signoff/parts/rows.toml, which names locked
  corners) and the goal rsnm_m5s_sf_hot_mv hold it; signoff validate takes a goal in a project
  part. The run took 3.7 CPU-minutes on a loaded machine (1.1 s a sample; about 0.4 s on a quiet
  one).
- **The crossing ff, 1.62 V, 125 C** joins crossings/crossings.toml and scripts/crossings.sh.
  crossings_report.py wrote docs/crossings.md whole from the logs of one `make crossings`, so
  a run of one corner would have dropped the others' results: it now replaces the rows of the
  benches and corners it has logs for and keeps the rest (tests/test_crossings_report.py).
  Runs: every block's shortest bench at ff_162_125; hdr_drv and sense_amp again at the seven
  other crossings (the header driver and the sense amplifier changed, DR-26 and DR-28); the
  access bench at all eight. The other benches' rows at the other crossings are from the
  earlier `make crossings` and were not run again.
- **Texts.** cells/colmux_wd.sch gave the write's time at sf, -40 C (0.30 ns); the write is
  slowest at fs (colmux_wd bench, every corner: 0.255 ns tt, 0.332 ss, 0.225 ff, 0.301 sf,
  0.337 fs), so the comment now names fs. No other text of the project put writing at sf or
  the lowest clamped VVDD at fs (README.md, docs/, doc/, benches/, cells/, signoff/ searched).

### What these rows add to CI

The hdr_drv bench, which no row ran before, runs at five corners (about 9 s each); the cell
bench's 200 samples at sf, 125 C (1.4 to 3.7 core-minutes); the sa_offset bench's 200 samples
at tt and at sf (5.6 and 5.7 core-minutes on a loaded machine, 1.65 s a sample). About 13 to
16 core-minutes in all, every run a short one.
- **Further settings tried on the function bench after the merge** (the 17-cycle case on the
  deck of the CI run on efbb7fe, tt, four at once, 2026-12-26; transient time, Newton
  iterations, points a write and a read cycle):

  | settings beside the kept ones (trtol 14, corners 250 ps apart) | transient | iterations | write / read cycle | words wrong |
  |---|---|---|---|---|
  | none | 167.3 s | 9,027 | 106 / 109 | 0 |
  | vntol 1e-4 V, abstol 1e-9 A | 137.7 s | 8,525 | 104 / 109 | 2 |
  | trtol 25 | 147.5 s | 7,836 | 91 / 93 | 0 |
  | trtol 25, vntol 1e-4 V, abstol 1e-9 A | 126.6 s | 7,433 | 92 / 93 | 0 |

  With the Newton tolerances loosened, the first two writes after the fast wake (words 0 and 1,
  cycles 1 and 2) did not take: those words read back as the address pattern's 1010 and 1011,
  which the sleep point held. The kept settings write them. The write's outcome depends on the
  Newton tolerance there, so vntol and abstol keep their defaults in every macro bench; the
  cause was not traced further (not run: the waveform of those writes at the loose setting).
  trtol 25 read every word but was not run on whole patterns or at other corners, so the bench
  keeps trtol 14, which the CI runs cover.
- **Power at reltol 3e-3.** On the decks of the CI run on efbb7fe: tt 123.140 to 123.391 uA and
  43.61 to 43.85 mV of droop, fs 125.105 to 126.724 uA and 43.48 to 43.61 mV, in about half the
  Newton iterations (13,575 to 7,193 at tt). Kept. The wake bench at reltol 3e-3 moved the fast
  wake's peak 2.9 % at tt (3.899 to 3.786 mA) and the ratio 3.3 %: not kept.
- **The shim in front of python3.** On this machine `python3` is a version manager's shim that
  costs about 0.11 s before the interpreter starts (0.22 s for `python3 -c pass`, 0.11 s for the
  interpreter it selects). The benches start python3 about 4,700 times a CI run (the hold, cell
  and offset benches' measurements after each sample, and the model bench), about 8 core-minutes,
  so .ci/run puts the interpreter itself first on PATH (build/bin/python3).

### CI runs after DR-22's changes

- **The run on efbb7fe** (`bash .ci/run` on a clean clone, `../shared` beside it, empty HOME, 8
  cores, nothing else running, 2026-12-26): 67.6 minutes (4,056 s; signoff's spec group 3,921 s,
  faults 105 s), suksleep SIGNOFF OPEN (spec 82 of 83, hold_gmin listed; goals 21 of 21; faults 3
  of 3), tiles SIGNOFF PASS. Every function run read every word right. Core-minutes from the
  runs' own file times, with the span in which each bench ran:

  | bench | runs | core-minutes | minutes into the spec group |
  |---|---|---|---|
  | function | 12 | 269.2 | 0 to 45.8 |
  | hold | 2,001 | 75.3 | 31.8 to 56.5 |
  | model | 1,005 | 29.1 | 50.9 to 62.2 |
  | access | 8 | 28.2 | 22.7 to 65.3 |
  | cell | 1,205 | 27.2 | 24.3 to 59.3 |
  | power | 5 | 23.9 | 47.1 to 55.7 |
  | wake | 5 | 19.2 | 47.1 to 51.1 |
  | sa_offset | 400 | 12.4 | 57.3 to 59.2 |
  | sense_amp | 5 | 10.3 | 59.2 to 61.4 |
  | ctrl | 5 | 5.0 | 60.4 to 62.2 |
  | row_decoder, standby, seq_flow, seq_bench, hdr_drv | 17 | 6.2 | |
  | all | | 505.8 | 65.3 |

  The tt pattern-1 run took 21.5 minutes, pattern 4 24.3; the function runs took 18.5 (fs
  pattern 1) to 25.7 minutes (ss pattern 4), against 19.4 to 24.6 in the run on fb66034, whose
  settings the same-batch comparisons above put 16 to 20 % slower: the machine ran slower that
  day (the previous run's notes saw a fifth between days), and pattern 1 now writes over the
  address pattern. The four function runs that start when the first eight end (sf and fs,
  patterns 1 and 4) end at 40 to 46 minutes; the 240 core-minutes of every other bench then
  run on the cores left over, so the run ends when its work does: 506 core-minutes on 8 cores
  is at least 63 minutes.
- **The run on ce9f004** (the same way, 2026-12-26; after it only text changed): 64.0 minutes
  (3,842 s; spec group 3,726 s, faults 84 s, pytest 95 passed), suksleep SIGNOFF OPEN (spec 82
  of 83, hold_gmin listed; goals 21 of 21; faults 3 of 3), tiles SIGNOFF PASS. Of its 1,415
  figures, 1,409 equal the efbb7fe run's; the six that moved are the power bench's, now at
  reltol 3e-3 (active_ua 123.140 to 123.391 uA; header droop 43.6 to 43.9 mV at tt, 38.9 to
  38.0 ss, 54.4 to 55.5 ff, 35.2 to 34.5 sf, 43.5 to 43.6 fs). The tt pattern-1 run took 21.2
  minutes. Core-minutes from the runs' own file times, and each bench's longest run against its
  time-out:

  | bench | runs | core-minutes | longest run (minutes) | time-out (minutes) |
  |---|---|---|---|---|
  | function | 12 | 271.7 | 25.7 (sf pattern 4) | 60 |
  | hold | 2,001 | 73.5 | 0.15 | 30 |
  | model | 1,005 | 27.7 | 0.12 | 30 |
  | cell | 1,205 | 26.6 | 0.04 | 30 |
  | access | 8 | 22.9 | 3.4 | 15 |
  | wake | 5 | 17.5 | 3.8 | 15 |
  | power | 5 | 13.6 | 2.8 | 15 |
  | sa_offset | 400 | 11.4 | 0.04 | 30 |
  | sense_amp | 5 | 9.2 | 1.9 | 30 |
  | ctrl | 5 | 4.1 | 0.9 | 30 |
  | row_decoder, standby, seq_flow, hdr_drv, seq_bench | 13 | 5.9 | 1.7 (standby; seq_flow 1.3) | 10 (seq_flow) to 30 |
  | all | | 483.9 | | |

  The function runs took 19.3 (fs pattern 1) to 25.7 minutes; the first eight ended at 20.6 to
  25.6 minutes and the last four at 40.8 to 46.8; the spec group's runs ended at 62.0 minutes.
  Every run took under half its time-out here, but not on a machine twice as slow: there the
  longest function run would take about 51 of its 60 minutes and the longest wake run 7.6 of
  15. The time-outs are now function 110, access and wake 20 minutes (power 15, standby 15 and
  the default 30 hold at least four times the longest run here), so that each run stays under
  half its time-out on such a machine. 484 core-minutes on 8 cores is 60.5
  minutes at the least; the run's span, 62.0, is within 3 % of that. Scaled to a machine where
  the tt pattern-1 run takes 20 minutes, the run would take about 60 minutes against the
  budget's 45.
- **The run on CI's machine.** The same commit, ce9f004, passed CI there in 3,534 s (58.9
  minutes); its logs are not kept, so its tt pattern-1 time is not known.
- **Why 45 minutes is out of reach with the locked rows.** 45 minutes on 8 cores is 360
  core-minutes. The function rows alone took 269 of them here (1,613 cycles, about 10 s a cycle
  with eight runs at once), and the rows' fixed counts of small runs (2,000 hold samples, 1,000
  cell and 1,000 model samples, 400 offset samples) cost about 1.5 to 2 s each, mostly in
  starting ngspice and expanding the kit's devices and in the measurement after each run,
  about 145 core-minutes; the macro benches at every corner add about 70. Cutting the function
  cycle further loses the read's decision (above), and the samples' counts are locked.

### Aging over a mission profile (DR-25, DR-29, DR-30)

The aged row used to shift both pull-ups and both pull-downs, which is the case of data that
toggles. Calibration words are held, so a cell storing 1 stresses only the pull-up on its Q side
(NBTI) and the pull-down on its QB side (PBTI), and both weaken the lobe that guards the stored
value. aged_rsnm_m5s now takes that static case (the mirror image, Q at 0, has the same margin)
and the toggled case is printed beside it. The static shift breaks the mirror, so the aged cell's
sensitivities come from thirteen runs of its own, all six devices. Model bench, ss, `signoff sim
signoff/suksleep.toml model --corner ss --samples 0` (commit 7c032c5): lobes 425.44 and 300.63 mV,
mean - 5 sigma 238.53 mV (static) against 289.31 mV (toggled). Least over the corners: 177.4 mV
static at sf (docs/model.md).

The check against transistors uses the sample runs that model_rsnm_error already makes at ss.
Each sample's cell is measured again with the static shifts added to its own draw, and the mean
of the 200 is compared with the model's aged mean from the nominal run (goal
aged_model_error_mv, within 10 mV). The model's mean and the samples' mean differ by a constant
in every sample, so the goal is the same figure as a per-sample difference, without rerunning the
aged model in each sample. `signoff sim signoff/suksleep.toml model --corner ss --samples 200 -j 6`
(7c032c5 before the aged sample was limited to ss): samples' mean 301.00 mV, model 300.63 mV,
so -0.37 mV. The aged butterfly adds about 0.2 s to each of the 200 samples at ss.

The mission-profile mode (suksleep/aging.py) follows the plan's law. D is calibrated at
1.98 V, 125 C, 1e6 s, so dVth = D t_eq^n with AF the drift's acceleration at a fixed time
(DR-29; the unit tests hold 55.42 mV for 1e6 s at 1.8 V, 85 C). Each sleep phase's stress is the
clamped VVDD from a hold operating point at that phase's VDD and temperature at the run's
process corner (DR-30; 1.318 to 1.385 V at sf for the profile's 1.8 V phases). The pass gate on
the 0 side is stressed only while its word line is high. That duty is 1e5 reads/s x 1.075 ns /
16 rows, 6.7e-6, whose sixth root still gives 0.14 of the DC drift (20.1 mV at end of life). The
word line's time high, 1.075 ns, is the access bench's new wl_high_ns at ss (`signoff sim
signoff/suksleep.toml access --corner ss`, 1.07382 and 1.07519 ns at -40 and 125 C).

What the profile shows (`make aging`, model):
- The 500 hours at 1.98 V, 125 C are 71 % of the life's equivalent time (1.8e6 of 2.54e6 s),
  and the parked phases 0.15 %. The drift comes from the hot, high-line driving.
- The least read SNM mean - 5 sigma after 15 years is 158.4 mV at sf, 1.62 V, 125 C, static data
  (226.9 mV fresh). The aging bench holds it in CI at sf at both ends (aging_eol_rsnm_m5s >= 50 mV).
- With toggled data the read margin at sf rises slightly over life (226.9 to 238.6 mV at 125 C),
  while at ss it falls (324.8 to 293.1 mV). The toggled drifts of one role at a time at sf,
  125 C, end of life (a script on the aging bench's cell, 2026-12-27, model) separate it: read
  SNM mean 272.6 mV fresh, 297.4 mV with the pull-downs' +130.2 mV alone, 254.6 mV with the
  pull-ups' +114.5 mV alone, 278.8 mV with the pass gates' +17.9 mV alone, 286.6 mV with all. At
  sf the strong nfets put each inverter's trip point low; raising both pull-downs' threshold
  moves it up toward mid-supply by more than it raises the read disturb, and that outweighs the
  weaker pull-ups. Static data raises only one pull-down, whose side's read disturb then rises,
  so its margin falls.
- The clamp saves little here. Asleep at VDD the pull-up drifts 133.4 mV in place of 128.6 mV,
  and the read margin would reach 50 mV after about 2,500 years in place of 3,160 (sf, 125 C).
  Both lives are far outside the law's calibration and only say that the read margin is not
  what ends the macro's life.

Failures met:
- **The first `make aging` found no header.** The table wrote each sleep phase's header into
  its folder and named it by a relative path, but ngspice runs in that folder, so the
  `.include` missed it. Fix: the table resolves its run and output folders to absolute paths.
- **A second `make aging` read its own plot data as a table.** The report wrote plot.json
  among the tables, and the next report's `tables/*.json` took it in and stopped ("no
  phases"). Fix: the plot data goes in the folder above the tables.
- **The table's first runs lacked signoff's ngspice settings.** `make aging` ran ngspice itself,
  without the `.spiceinit` that signoff gives its runs (one thread, `ngbehavior=hsa`), so its
  end-of-life read margin at sf, 125 C came out 158.27 mV against the CI bench's 158.39 mV for
  the same deck (every lobe about 0.1 mV lower). Fix: the table copies the run's `.spiceinit`
  into its folder; after it, the table's figures at sf equal the CI bench's to 0.1 mV, and its
  fresh read margins equal the model bench's (253.8 mV at sf, 324.8 mV at ss).
- **One write sweep of the aged cell falls back to a transient operating point.** With
  signoff's settings it is ss, -40 C, 5 years, static data (without them it was sf, -40 C, 10
  years). In the case first met, the sweep with the pull-down of the 1 side moved -1 sigma
  failed dynamic and true gmin stepping and source stepping at its start, and ngspice solved it
  by a transient operating point, which suksleep.measure.check_log refuses (a bistable cell may
  settle anywhere). itl1, itl2, gmin, gminsteps, srcsteps, reltol, abstol, vntol and the sweep's
  step (1, 2.5 and 3 mV) were tried in a copy of the deck, and none avoided it. The write margin
  at that point is left out of docs/aging.md and listed there as a miss, with the combined
  yield that needs it. The points on either side solve, and their write margins are about
  490 to 495 mV against a 150 mV limit.

### CI run on 797ac5d (the aging rows)

`bash .ci/run` on a clean clone of 797ac5d, `../shared` beside it, empty HOME, 8 cores, nothing
else running (2026-12-27): 73.8 minutes (4,426 s; spec group 4,293 s, faults 99 s). suksleep
SIGNOFF OPEN (spec 83 of 84, hold_gmin listed; goals 23 of 23; faults 3 of 3), tiles SIGNOFF PASS,
pytest 124 passed. Of the 1,427 figures, the 1,415 that the run on ce9f004 also made are equal to
it, except aged_rsnm_m5s (289.31 to 238.53 mV, now static data). The new ones: aged_rsnm_mc_mean
301.0039 mV, aged_rsnm_model_mean 300.63 mV (goal aged_model_error_mv -0.374 mV),
aged_toggled_rsnm_m5s 289.31 mV, aging_eol_rsnm_m5s 167.30 and 158.39 mV (sf, -40 and 125 C),
aging_eol_toggled_rsnm_m5s 237.73 and 238.56 mV, model_yield256 1 at every corner.

Core-minutes from the runs' own file times:

| bench | runs | core-minutes | longest run (min) | time-out (min) |
|---|---|---|---|---|
| function | 12 | 326.1 | 32.5 | 110 |
| hold | 2,001 | 72.7 | 0.15 | 30 |
| access | 8 | 29.7 | 4.2 | 20 |
| model | 1,005 | 29.1 | 0.23 | 30 |
| cell | 1,205 | 27.6 | 0.03 | 30 |
| wake | 5 | 19.5 | 4.3 | 20 |
| power | 5 | 14.8 | 3.1 | 15 |
| sa_offset | 400 | 12.2 | 0.04 | 30 |
| sense_amp | 5 | 11.8 | 2.5 | 30 |
| ctrl | 5 | 6.0 | 1.3 | 30 |
| row_decoder, standby, seq_flow, hdr_drv, seq_bench | 13 | 6.3 | 1.7 (standby) | 10 (seq_flow) to 30 |
| aging | 2 | 0.2 | 0.12 | 30 |
| all | | 556.1 | | |

The aging rows cost 0.2 core-minutes and the aged samples at ss none that shows (model 29.1
core-minutes against 29.2). The run is nevertheless 9.5 minutes longer than the one on ce9f004,
because the macro benches ran slower that day on the same decks: the tt pattern-1 run took 27.1
minutes against 21.2, the function rows 326 core-minutes against 272, access 29.7 against 25.1,
while the small runs (hold, cell, model) cost the same. Scaled to a machine where the tt
pattern-1 run takes 20 minutes, the run would take about 54 minutes against the budget's 45
(about 60 for the run on ce9f004). The longest function run, 32.5 minutes here, is about 24 on
such a machine, under half its 110-minute time-out on one twice as slow. Twice as slow as this
machine, though, it would take 65 minutes, more than half of 110, so the function time-out is
now 130 minutes (four times 32.5). Access (4.2 minutes) and wake (4.3) stay under half of their
20 minutes at twice this machine's times, and power (3.1 of 15) as well.

### CI run on 8cdb892 (after the review)

`bash .ci/run` on a clean clone of 8cdb892, the same way (2026-12-27): 73.3 minutes (4,398 s;
spec group 4,245 s, faults 121 s), tt pattern-1 run 24.0 minutes, pytest 124 passed, suksleep
SIGNOFF OPEN (spec 83 of 84, hold_gmin listed; goals 23 of 23; faults 3 of 3), tiles SIGNOFF
PASS. All 1,427 figures equal those of the run on 797ac5d. Core-minutes 548.1: function 302.0,
hold 76.0, model 32.0, access 31.0, cell 27.9, wake 22.9, power 17.4, sa_offset 13.4, sense_amp
11.7, ctrl 6.4, the rest 7.5 (aging 0.3). Longest runs: function 29.2 of 130 minutes, access 4.8
of 20, wake 4.7 of 20, power 3.7 of 15, sense_amp 2.5 of 30, standby 2.0 of 15. Each is under
half its time-out at twice these times, but access (9.6 of 10) and power (7.4 of 7.5) only just.
A slower day like that of the run on 797ac5d could take them over, and their time-outs were not
raised in this change. Scaled to a machine where the tt pattern-1 run takes 20 minutes, the run
would take about 61 minutes against the budget's 45.

### CI within its budget (DR-32)

- **The model bench repeated the cell bench's Monte Carlo.** The model's agreement with the
  transistors is now a goal a corner: the model bench's nominal run prints its read-SNM mean
  (model_rsnm_mean_tt ... _fs, at least 50 mV) and the goal model_rsnm_error_<corner>_mv holds it
  within 10 mV of the cell bench's 200-sample mean rsnm_mean_<corner> (same cell, corner and
  seeds). The cell bench already draws those samples, so the model bench's own 1,000 (200 a
  corner) repeated them. A mismatch sample of the model bench now runs none of the model: it
  reads its six devices' delvto, adds the static-data shifts (the pull-up on the 1 side |Vth|
  +110 mV, the pull-down on the 0 side Vth +125 mV), runs the cell bench's butterfly and prints
  aged_rsnm_sample_mv, the one figure a sample row reads (aged_rsnm_mc_mean, 200 samples at ss,
  against the nominal run's aged_rsnm_mean_mv by the goal aged_model_error_mv). It fails unless
  its log shows every device's draw, the shifts on exactly those two devices, and a draw that
  differs from the nominal cell. Gone from the sample run: its fresh butterfly, rsnm_sample_mv,
  rsnm_err_mv, rsnm_lin_err_mv and the Vth-shift runs. A sample at another corner (`signoff sim
  ... model --corner tt` without --samples 0) measures the same aged cell there, whose model
  counterpart every nominal run prints, so the row's corners in signoff/parts/model.toml alone
  decide where samples run; before, such a run printed no aged figure and left
  aged_rsnm_mc_mean unmeasured. Runs (tree of 92d5de9, 2026-12-27; model, and schematic for the
  samples): `signoff sim signoff/suksleep.toml model --corner C --samples 0 -j 1`: rsnm_mean_mv
  365.15 tt, 368.48 ss, 320.53 ff, 296.59 sf, 370.29 fs; at ss every figure equals that of
  789db12 (the nominal deck is unchanged). `signoff sim signoff/suksleep.toml cell --corner tt
  -j 2`: rsnm_mean 365.69 mV, so model_rsnm_error_tt_mv -0.54 mV. `signoff sim
  signoff/suksleep.toml model --corner ss -j 2` (200 samples): aged samples' mean 301.00 mV
  against the model's 300.63 mV, -0.37 mV, as in the CI run on 8cdb892; the aged butterflies of
  samples 1 to 4 are byte for byte those of the old sample run. Cost: a sample run 0.54 s
  against 1.36 s (ss) and 1.22 s (tt) before; the bench's runs 1,005 to 205.
- **The hold bench solved its operating point twice at every corner for a row read at tt.**
  Each of its 2,001 CI runs (200 samples, five corners, both ends, and ff 125 C for cell_leak)
  solved the sleeping tile at gmin 1e-15 and again at 1e-14 for gmin_shift_mv, which only
  hold_gmin reads, at tt. The rerun cost 0.19 s of a run's 1.52 s of ngspice on average (0.85 s
  of 4.59 at ff, -40 C; 0.04 to 0.07 s at 125 C). Fix: benches/hold_gmin.spice solves the same
  tile (benches/lib/hold_tile.spice, which both benches include) by the same method at both
  gmins, with no hold-SNM cell or butterfly, and the row reads it at tt, both ends, mismatch off.
  200 samples there (400 runs) cost 6.7 core-minutes (214 s on 2 cores), more than the move
  saves (6.3), and spread the figure little: nominal 54.67 mV at -40 C and 0.027 mV at 125 C;
  200 samples 51.06 to 55.83 mV (mean 53.55, sigma 0.89) and 0.018 to 0.040 mV. The hold bench's
  hsnm_mv, vvdd_clamp_v, min_qqb_ratio and cell_leak_na (ff, 1.98 V, 125 C: 0.10745 nA) are
  unchanged. At -40 C, cell_leak_na (about 5 fA, below ngspice's 1 pA abstol) moved 0.07 % in
  two ss samples of five, and leak_qqb_ratio up to 3e-4: the leakage op now starts from the
  1e-15 point; no row reads them there. Times: ngspice run directly on the decks signoff wrote,
  one thread, CPU time, old and new decks alternated, one sample at each corner and temperature
  (two at ff -40 C and fs 125 C), on a shared machine. Figures: `signoff sim
  signoff/suksleep.toml hold_gmin -j 2` (200 samples with the row's samples = 200) and `hold
  --corner tt|ss --samples 5`, the tree of 7e46e6c, extracted tile. What else in the hold bench
  only one corner reads: cell_leak_na's operating point (ff 125 C) saved nothing measurable
  when removed (the butterfly's files byte-identical), and min_qqb_ratio is arithmetic on a point
  the butterfly needs; both stay.
- **A missing cell could hide in min |Q - QB|.** The hold bench's vector started as vector(16),
  whose entries are 0 to 15 V. A `let` that failed (a node missing from the plot) printed an error
  that check_log does not look for and left its entry above any real |Q - QB|, so the figure
  stood. Fix: benches/lib/tile_qqb.ngs starts every entry at -1 and ends the run if one is left;
  tests/test_ngs.py holds the least value at either end, a reversed cell and a missing QB.
- **The drawn configuration ran after the models one.** `make test` ran the configurations one
  after another, so tiles.toml's minutes came after the last function run (DR-44). Fix:
  scripts/signoff_all.sh starts them together, the models one on every core and each drawn one
  on one core, and prints each log whole when its run ends.

### The sensing window on SAE (DR-33)

- **The window counted the guard's own points.** function_sense_points counted time points from
  0.9 to 1.9 ns after each access's clock edge, where the guard's corners alone put about 16; at
  ss, -40 C SAE rises at about 2.0 ns and Q crosses at 2.86 to 2.98 ns, after the window and,
  for Q, after the guard's last corner (2.55 ns). The longest step was only reported. Fix
  (benches/lib/window.ngs): each read's window runs from its own SAE's rise through VDD / 2 to
  0.6 ns after it, or to Q's last crossing if that is later; the bench prints the fewest points
  in any window (sense_points) and the longest stretch of a window with no time point inside
  (sense_step_ps, each step clipped to the window), and both are binding project rows
  (function_sense_points >= 10, function_sense_step_ps <= 120 ps, and their _tt rows for
  patterns 2 and 3). A read whose SAE never rises counts 0 points and is printed
  (sense_no_sae); the bench exits with an error unless it measured a window for every read it
  compared. The guard's corners now run to 3.05 ns after the edge (benches/lib/guard.ngs), past
  Q's crossing at ss.
- **Order of events, read from the waveform** (scratch copies of the generated decks saving
  WL, RBL, SAE, SA/SAB, SBL/SBLB, DO and Q; times after the read's edge). tt (pattern 4, read of
  word 1 in cycle 7): WL[0] 1.03 ns, RBL below half supply 1.06, SAE 1.32 to 1.39, SA and SAB
  apart by 3 mV at 1.43 and by 114 mV at 1.50, the latch settled by 1.64, Q unchanged (the same
  word as before). ss, -40 C (read of word 7 in cycle 13, Q0 falling): WL[1] 1.36 to 1.59 ns, SAE
  through half supply at 2.00, SA and SAB equal until 2.11 and split 2.18 to 2.30, DO[0] falls
  2.70 to 2.85, Q0 through half supply at 2.98 ns, 70 ps before the guard's last corner. Steps
  in that window: 39 ps from SAE's crossing to the next point, then 11 to 86 ps; the latch's
  regeneration (3 mV to 114 mV in one 66 ps step at tt) is faster than any step, so the rows
  hold the sign that the input sets at the tail's firing, not the regeneration itself.
- **Why the step is clipped.** The first version took every step that overlapped the window
  whole. At ss it then read 142.7 and 148.9 ps where the rest of the run read at most 100 ps:
  the step that held SAE's own rise (1.896 to 2.039 ns in the read above, SAE from -0.05 to
  1.12 V, SA and SAB still equal and reset), which counted 143 ps though only its last 39 ps lie
  in the window. Which step holds SAE's edge depends on where the guard's corners fall, so that
  figure moved between two runs of the same deck with different guard corners elsewhere (99.8
  against 142.7 ps at ss). Clipped, it measures the window itself.
- **The bounds.** At least 10 points: the density of the settings kept in DR-17 (17 points in a
  1 ns window, one every 59 ps) over the shortest window, 0.6 ns. At most 120 ps: in DR-17's
  17-cycle runs every setting whose largest step was 142 ps or less read the same words as
  steps of 20 to 35 ps, and the one with 296 and 327 ps read a word wrong.
- **Runs.** The CI run on 90c5edf (below): fewest points 13 (tt pattern 4, fs both patterns)
  to 16 (ff); longest stretch without a point 83.5 (tt pattern 1) to 95.3 ps (ss pattern 4);
  at tt patterns 2 and 3, 13 and 15 points, 85.5 and 84.4 ps. Before the clip, pattern 4 at each
  corner (`signoff sim signoff/suksleep.toml function --corner C --at pattern=4`, the tree of
  main before 90c5edf with the guard through SLEEP's changes, 2026-12-27, seven runs at once,
  18.7 to 21.6 minutes each): 0 of 544 bits wrong at every corner, fewest points 13 tt, 15 ss,
  16 ff, 15 sf, 13 fs.
- **The guard's spacing doubled** (a copy of the tree with gstep 0.5 ns in guard.ngs, corners
  0.8 to 3.3 ns; outside CI). Pattern 4's first 22 cycles at tt (scratch decks, ngspice run
  directly, 2026-12-27, unclipped steps): fewest points 17 to 13, longest step 81 to 95 ps, in
  11,549 Newton iterations against 12,822. The whole of pattern 4 at ss (`signoff sim
  signoff/suksleep.toml function --corner ss --at pattern=4` in a copy of 90c5edf, and the same
  at tt; 18.9 and 18.0 minutes, two runs at once): ss 8 points and 158.6 ps, so both rows miss
  (CI: 15 points, 95.3 ps); tt 12 points and 95.6 ps, both met (CI: 13, 85.6 ps); 0 bits wrong
  in both. A first copy before the clip gave the same 8 points at ss.
- **Cost of the longer guard.** The same 22 cycles at tt with the guard ending at 2.55 and at
  3.05 ns: 12,356 against 12,822 iterations (+3.8 %), 211 against 217 s of analysis.

- **A missing SAE vector did not stop the window.** A function run whose deck did not save SAE
  (a run started before the deck's `.save` line was added, then stopped) printed "Error: RHS
  v(xdut.sae) invalid" and went on: a `let` that fails keeps the old value, and an `if` on a
  failed expression is false, so window.ngs's length check passed and every read counted as one
  whose SAE did not rise. Fix: window.ngs takes SAE's length into a sentinel (-1) first and ends
  the run unless it equals time's (tests/cases/ngs/window_nosae.sp must fail); the wake bench
  sets each ready group's vector to a single value before forming it, so that a group that fails
  to form is refused by settle.ngs instead of judging the group before it.

### A sequencer flop flipped by the time step at the fast wake

- **Symptom.** The planted DI-reversal fault's first run (pattern 4 at tt on a copy with DI
  reversed at the top) read word 0 as 0000 in cycle 1, the first read after the fast wake,
  before any write, where DI's order cannot matter, and its cycle-2 write of word 0 did not
  take: both accesses were lost. The clean tree read both right. The two netlists differ only in
  which DI net reaches which column mux, and every DI is 0 until cycle 2.
- **Cause, from the waveform** (scratch decks of both trees, 3 cycles, saving the sequencer's
  nets). Up to 21.41 ns (1.41 ns after the wake's edge) both runs agree to the printed digit.
  In the faulted run the next step was 361 ps long, and across it wake_seq's state register bit
  0 (a sky130_fd_sc_hd__dfrtp_1) went from 0 to 0.97 V and then 1.90 V, with its D at 0, its
  clock high and steady, and RST_N high. The sequencer read state 111 (ENTER) instead of 110
  (AWAKE): QEN rose at 21.8 ns, READY did not, the next edge opened the headers, and the macro
  slept until a second fast wake at the edge after. Through the fast wake's edge the package
  rings (0.8 GHz) and the bench's trtol 14 had let the step grow to 300 to 380 ps; the Newton
  solve of that step landed in the flop's other state. The netlist order changed the round-off
  and so which run met it. The same deck with trtol 7, or with guard corners after the wake's
  edge, keeps the flop at 0 (at most 12 mV) and reads cycle 1 right. This is also the likely
  cause of the two writes after the fast wake that were lost with loosened Newton tolerances
  (above, "Further settings tried on the function bench after the merge").
- **Fix** (benches/lib/guard.ngs). The guard's corners, 250 ps apart from 0.8 to 3.05 ns, now
  also follow every edge at which the sequencer changes the headers: the cycle in which SLEEP
  changes and the four after it (a fast wake's edge, the edge that opens the headers after a
  SLEEP edge, a soft wake's staging edges). The faulted copy then read cycle 1 right and was
  caught where the fault acts (below). Cost: pattern 4 gains 9 guarded edges, pattern 1 one.

### Writes that check the data bits' order (DR-34)

- **Symptom.** Every word written at transistor level was a palindrome (0000, 1111, 0110), so a
  top with DI reversed passed every row; rows.toml and the review table said function_address
  covered swapped data bits.
- **Fix.** Pattern 4's first transient now writes the one-hot words 0001, 0010, 0100 and 1000
  over words 0, 5, 10 and 15 (rows 0 to 3, columns 0 to 3, each holding 1010 from the sleep
  point) right after the first read of the fast wake, reads them back in the read-all, and
  again after the two sleeps that follow (82 cycles in place of 74). No exchange or reversal of
  the four bits maps all four words onto themselves. Every read after a mode change still
  expects a word that a lost access cannot show (the SLEEP-edge read of word 5 now expects 0010).
- **The planted fault** tests/faults/di_reversed.patch reverses DI[3:0] at the top's column
  muxes. function_address is split by corner (function_address at tt, function_address_corners
  at the other four, the same runs) so that the fault reruns one run, and the function bench
  stops at the end of the eight-cycle stretch that read a bit wrong (a wrong bit fails every row
  of the run), so that a caught fault costs minutes. Run (`signoff sim signoff/suksleep.toml
  function --corner tt --at pattern=4` on a copy with the patch applied and `make all`, the
  tree of main on 2026-12-27 after the guard's change): word 0 read 1000 for 0001 in cycle 6,
  errors = 2, the run stopped after cycle 8 of 82 in 103 s; function_tt, function_all and
  function_address missed. In the CI run on 90c5edf the fault was caught the same way
  (function_address: 2, at most 0), within the faults' 72 s.

### VDDP after a fast wake (DR-35)

- **t_vddp_up_ns measured to 90 % of VDD.** The hdr_drv bench's figure ran from EN[1]'s rise at
  hdr_drv's input (50 %) to VDDP at 90 % of VDD, 160 to 200 mV short of the level at which the
  wake bench counts a node ready, and no row held it. Fix: to the last time VDDP rises through
  VDD - 20 mV (1.632 ns at tt, against 1.468 ns to 90 %). Waveform at tt (that run's deck with a
  wrdata of the input, EN_B[1], ENPM_B and VDDP): EN_B[1] falls through 50 % 0.07 ns after the
  input, ENPM_B through 90 / 50 / 10 % at 0.33 / 0.75 / 2.20 ns; VDDP crosses VDD - 20 mV at
  1.632 ns, with ENPM_B at 0.39 V, and stays above it.
- **The bound, 9 ns (row hdr_vddp_up).** EN[1] leaves the sequencer from its rising-edge flop
  and READY from its falling-edge flop; the wake bench measures READY 9.994 (ff) to 10.053 ns
  (ss) after EN[1]. From READY's rise ctrl leaves reset, gates CE and iso passes DO to Q, all on
  VDDP, so VDDP is held to be up by then. The first access is sampled half a cycle later and its
  word line rises about 1 ns after that, and the sense lines follow VDDP within 0.06 ns (SBL[0]
  at tt), so nothing of the periphery comes off the half cycle. What does come off: READY
  follows the falling edge, so the half cycle is the clock's high phase, and 1 ns is kept for a
  high phase of 45 % of the cycle (the datasheet's CLK pin now says so).
- **VDDP among the wake bench's ready nodes.** Judged over the whole run, VDDP's last time
  more than 20 mV from VDD was 50.25 ns at tt. The fast wake's waveforms (a rerun of the run's
  deck with a wrdata before linearize) show VDDP 20 to 24 mV below VDD for about 50 ps,
  150 to 200 ps after every clock edge, with no access: ctrl's clock buffers on VDDP, within
  per_hdr's 50 mV droop budget. VDDP is therefore judged until the falling edge that raises
  READY (999 if it is still away then), and the other groups over the whole run as before. Row
  wake_vddp_ready holds it at 9 ns as hdr_vddp_up. The scan is benches/lib/settle.ngs, with
  known-answer and garbled-input tests in tests/test_ngs.py. Not judged by any row: VDDP's
  droop during an access (the power bench's droop_mv covers the columns' VVDD only).
- **Runs** (signoff sim, the tree of 2e60440, 2026-12-27). Wake bench, one corner a run, two at
  once, extracted tiles: VDDP within 20 mV 2.05 ns tt, 2.85 ss, 1.85 ff, 2.6 sf, 2.6 fs after the
  edge; t_ready_fast_ns unchanged (4.05, 6.15, 3.6, 6.15, 4.35): the latest node is a bit line at
  every corner, as before, and VDDP is up 1.75 to 3.55 ns before it; peaks and ratios equal the
  CI run's. From EN[1], the macro's VDDP is 0.10 to 0.29 ns later than the hdr_drv bench's (1 pF
  estimated there). hdr_drv bench, schematic: t_vddp_up_ns 1.632 tt, 2.064 ss, 1.433 ff, 1.940
  sf, 2.079 fs ns; at the eight crossings 1.305 to 2.065 ns (docs/crossings.md still holds the
  90 % figures until the next `make crossings`). The CI run on 90c5edf gave the same figures.
- **Cost.** None: both benches already ran at every corner.

### CI run on 90c5edf (DR-32 to DR-35)

`bash .ci/run` on a clean clone of 90c5edf, `../shared` beside it, empty HOME, 8 cores, nothing
else running (2026-12-27): 47.0 minutes (2,819 s; signoff's spec group 2,733 s, faults 72 s;
pytest 141 passed; tiles.toml ran beside the models configuration and ended in its first 2
minutes). suksleep SIGNOFF OPEN (spec 92 of 93, hold_gmin listed; goals 33 of 33; faults 4 of 4),
tiles SIGNOFF PASS. The tt pattern-1 function run took 17.2 minutes, so on a machine where it
takes 20 the run would take about 54.6 minutes, within the budget of 60 (the run on 8cdb892:
73.3 minutes with a 24.0-minute tt pattern-1 run, about 61). The machine ran faster that day
than on 8cdb892's (its small runs too: a cell-bench run 0.91 s against 1.39 s, the same deck),
so the saving is best read in tt pattern-1 runs: the whole run's core-minutes were 22.8 of them on 8cdb892 and 20.6
here, the function runs 12.6 both times (pattern 4's 40 more cycles and the longer guard are
in the tt pattern-1 run's own time too). Core-minutes from the runs' own file times:

| bench | runs | core-minutes | longest run (min) | time-out (min) |
|---|---|---|---|---|
| function | 12 | 217.5 | 21.2 (sf pattern 4) | 130 |
| hold | 2,001 | 44.0 | 0.10 | 30 |
| access | 8 | 19.4 | 3.2 | 20 |
| cell | 1,205 | 18.3 | 0.02 | 30 |
| wake | 5 | 15.2 | 3.2 | 20 |
| power | 5 | 11.4 | 2.4 | 15 |
| sa_offset | 400 | 9.6 | 0.04 | 30 |
| sense_amp | 5 | 8.6 | 1.8 | 30 |
| ctrl | 5 | 3.3 | 0.7 | 30 |
| model | 205 | 2.5 | 0.15 | 30 |
| row_decoder, standby, seq_flow, hdr_drv, seq_bench, aging, hold_gmin | 17 | 4.7 | 1.3 (standby) | 10 (seq_flow) to 30 |
| all | | 354.7 | | |

The function runs: tt patterns 1, 2, 3 and 4 17.2, 16.8, 17.1 and 19.8 minutes; ss 17.9 and
20.8, ff 16.2 and 19.5 (patterns 1 and 4), started at once; sf 18.0 and 21.2, fs 14.7 and 18.3,
started as the first ones ended (16 to 17 minutes in) and ended by 37.9 minutes; the spec group's
runs ended at 45.5 minutes. Every run stayed under a quarter of its time-out, so under half of it
on a machine twice as slow. The faults took 72 s: di_reversed's rerun of pattern 4 at tt stopped
after cycle 8 of 82 (function_address: 2, at most 0), beside the other three.

### CI run on a8bf518 (after the review of this change)

The same way, on a clean clone of a8bf518 (the sentinels in window.ngs and the wake bench, the
model's nominal deck without its unread delvto echo, the list of parts not built; 2026-12-27):
48.5 minutes (2,909 s; spec group 2,820 s, faults 74 s), tt pattern-1 run 17.4 minutes, so about
55.7 minutes scaled to a 20-minute tt pattern-1 run; pytest 142 passed; the same verdicts, and
every figure of README's table equal to the run on 90c5edf's (the four faults caught by the same
items). Core-minutes 367.5: function 229.4 (longest run 23.2 minutes, sf pattern 4, of 130),
hold 45.9, cell 19.0, access 19.0 (3.3 of 20), wake 15.5 (3.4 of 20), power 12.4 (2.8 of 15),
sa_offset 9.0, sense_amp 6.9, ctrl 3.3, model 2.3, standby 1.5 (of 15), row_decoder 1.2, seq_flow
1.1 (of 10), the rest 1.0. The function runs took 15.9 (fs pattern 1) to 23.2 minutes; the last
ended at 40.6 minutes and the spec group's runs at 47.0. Every run stayed under a fifth of its
time-out.

### CI run on e4acdeb (documents only changed): over the budget by 0.7 minute

The same way, on a clean clone of e4acdeb (the datasheet and README name the inputs' levels
while asleep; the code is a8bf518's; 2026-12-27, 8 cores, nothing else running): 84.8 minutes
(5,090 s; spec group 4,921 s, faults 136 s), tt pattern-1 run 27.96 minutes, so about 60.7
minutes scaled to a 20-minute tt pattern-1 run: over the budget's 60 (signoff/pending:
ci_budget). pytest 142 passed; the same verdicts (suksleep spec 92 of 93, goals 33 of 33,
faults 4 of 4; tiles SIGNOFF PASS). Core-minutes from the runs' own file times (each run folder
from its deck's write to its newest file), 641.6 in all:

| bench | runs | core-minutes | longest run (minutes) | time-out (minutes) |
|---|---|---|---|---|
| function | 12 | 372.4 | 38.4 (sf pattern 4) | 130 |
| hold | 2,001 | 102.3 | 0.20 | 30 |
| cell | 1,205 | 40.3 | 0.06 | 30 |
| access | 8 | 34.8 | 4.7 (sf) | 20 |
| wake | 5 | 19.9 | 4.2 (sf) | 20 |
| sense_amp | 5 | 18.8 | 3.9 (sf) | 30 |
| power | 5 | 15.9 | 3.5 (sf) | 15 |
| sa_offset | 400 | 14.5 | 0.06 | 30 |
| ctrl | 5 | 8.5 | 1.9 | 30 |
| model | 205 | 5.2 | 0.28 | 30 |
| row_decoder, seq_flow, standby, hdr_drv, seq_bench, aging, hold_gmin | 17 | 9.1 | 1.7 (seq_flow, of 10; standby, of 15) | 10 to 30 |

The function runs: tt patterns 1 to 4 27.96, 27.7, 28.09 and 34.01 minutes, ss 29.4 and 34.74,
ff 26.65 and 32.99 (patterns 1 and 4), started at once; sf 32.22 and 38.44, fs 27.47 and 32.73,
started 26.7 to 28.1 minutes in, the last ending at 66.1 minutes; wake, power and standby ran
from 65.2 to 72.0 minutes, sense_amp, ctrl, row_decoder and hdr_drv from 73.5 to 78.8, and five
access runs from 77.0 to 81.9.

Against a8bf518's run the load slowed the benches unevenly: tt pattern 1 1.61 times, all
simulation 1.75 times (641.6 against 367.5 core-minutes), hold about 2, sense_amp 2.7 and ctrl
2.6 times, so scaling by tt pattern 1 alone charges this run more than a8bf518's (55.7): in tt
pattern-1 runs the whole run's core-minutes were 22.9 here, 21.1 on a8bf518 and 22.8 on 8cdb892
(about 61 scaled). Alone on the same machine after the run, ngspice on one hold run's deck (ff,
-40 C, sample 1) took 3.0 to 3.4 s, three tries, against 8 s for that run in the CI run. The run
on 797ac5d also had a slow tt pattern-1 run (27.1 minutes) but scaled to about 54. The
time-outs: the longest run, 38.4 minutes of 130, is under half its time-out on a machine twice
as slow as the budget's reference (27.5 minutes scaled, 55 doubled, against 65), but not on one
twice as slow as this one (76.9); power's 3.5 of 15 doubles to 7.0 against 7.5, access's 4.7 of
20 to 9.3 against 10. Nothing was changed to make up for it in this change, which touched
documents only.

### CI run on c45301d (the change's last commit)

The same way, on a clean clone of c45301d (the datasheet's note on CE, DR-45's wording, the
e4acdeb run's record; the code is a8bf518's; 2026-12-27, 8 cores, nothing else running): 93.5
minutes (5,608 s; spec group 5,428 s, faults 147 s), tt pattern-1 run 34.06 minutes, so about
54.9 minutes scaled to a 20-minute tt pattern-1 run, within the budget's 60; pytest 142
passed; the same verdicts (suksleep spec 92 of 93, goals 33 of 33, faults 4 of 4; tiles
SIGNOFF PASS). Core-minutes from the runs' own file times, 709.7 in all (20.8 tt pattern-1
runs, against 22.9 on e4acdeb and 21.1 on a8bf518): function 432.4 (longest 42.5 minutes, ss
pattern 4, of 130), hold 96.6, cell 43.7, access 35.6 (longest 5.4, ss -40 C, of 20), wake 23.4
(4.8 of 20), sense_amp 18.8, sa_offset 18.1, power 17.7 (3.9 of 15), ctrl 8.7, model 5.0,
row_decoder 3.2, seq_flow 2.4 (of 10), standby 2.0 (of 15), the rest 2.2. The function runs: tt
patterns 1 to 4 34.06, 33.65, 34.34 and 40.68 minutes, ss 36.62 and 42.52, ff 32.92 and 39.51,
started at once; sf 34.37 and 39.32, fs 29.65 and 34.75, started 32.9 to 34.3 minutes in, the
last ending at 73.0 minutes; the spec group's runs ended at 90.4. Scaled to the budget's
reference every run is under half its time-out on a machine twice as slow (the longest 25.0
minutes, 50 doubled, against 65; access 3.2, power 2.3); on a machine twice as slow as this
one, function ss pattern 4 (85.0 against 65), access (10.8 against 10) and power (7.7 against
7.5) are not. The two runs of the same code today scale to 60.7 and 54.9 minutes, so ci_budget
stays in signoff/pending until runs meet it with margin.
