# Sense amplifier that decides at SAE (DR-14): notes

All figures are schematic simulations (no extraction), mismatch off unless said.

## The design (cells/sense_amp.sch)

A gate-input StrongARM latch. SBL and SBLB reach only the gates of the input pair MN1/MN2
(3/0.3), so no path conducts between the sense lines and the latch at any time, and the pair
cannot regenerate before its tail conducts. While SAE is low, MR1..MR5 hold SA, SAB, X1, X2
and the tail T at VDDP and the footer MNF is off. At SAE's rise the resets let go; two
inverters later (SAED, about 80 ps at tt) the footer fires and the latch decides on
SBL - SBLB as it is then. SA and SAB each carry one reset drain, one latch pair and one equal
output inverter (ZA, ZB), so both sides are loaded alike. ZA and ZB are low while SA and SAB
are reset, so the output latch (NOR3 L, NOR2 LB, inverter to DO) moves only after the tail
fires, and holds DO from SAE's fall to the next decision. RST_B low forces DO = 0. Ports are
unchanged (SBL SBLB SAE RST_B DO VDDP VSS); ctrl's SAE timing is unchanged. ctrl.sch's comment
on MP34/MN34 still describes the old amp's SAE load (isolation gates 2 um, tail 3 um each);
the new amp puts 3.36 um of gate on SAE (five 0.42 um resets, the 0.84/0.42 delay inverter),
lighter than before; the comment was brought up to date since (cells/ctrl.sch).

## Attempts, causes, fixes

- **The first cut's bench never ran its bisections.** Symptom: least_* printed 0, 1, ... 9
  (the initial contents of `vector(10)`), "vector kc is not available" after the first
  transient. Cause: each `tran` makes a new current plot, so loop counters and results held as
  vectors in the plot in use vanish after the first run. Fix: counters, bisection ends and
  results live in shell variables (`set x = "$&vec"`), loops are `foreach`/`while` on them.
- **Long-L latch regenerated slowly.** Symptom (private tt run, 2 mV input): SA and SAB sat
  near 0.8 V for 0.3 ns after the tail fired and resolved 0.7 ns after SAE (tau about 90 ps).
  Cause: the cross-coupled pair at L = 0.3 um (for matching) has half the gm and twice the
  gate load of L = 0.15. Fix: MN3, MN4, MP1, MP2 at 1/0.15 (their mismatch is divided by the
  input pair's gain); the same input resolves about 0.3 ns after SAE. The input pair keeps
  3/0.3, since its mismatch is the amp's offset.
- **PCH_B's return coincided with its release in the pp200 case.** Symptom: "vpch has
  non-increasing PWL time points". Cause: tret = 0.3 ns and tpr = +0.2 ns put the end of the
  rise and the start of the fall at the same time. Fix: tret = 0.6 ns (the macro: PCH_B falls
  0.6 ns after SAE's rise at tt).
- **The bench's nominal precharge release did not match the macro.** The first bench released
  PCH_B 0.7 ns before SAE; the access waveform at tt shows 0.28 ns (PCH_B rises with RBL's
  fall, SAE follows the replica's trip). Fix: nominal tpr = -0.3 ns; the cases still move the
  release to -0.2, 0 and +0.2 ns.
- **Bench cost.** With TSTEP = 2 ps (step cap 2 ps) a trial took about 5.7 s and the bench
  about 10 minutes. TSTEP 5 ps with TMAX 20 ps: 1.5 minutes at tt (about 100 transients);
  the SAE-to-DO delays moved by 1 to 2 % against the 2 ps run (tt: 0.3293/0.4712 ns at 2 ps,
  0.3326/0.4744 ns at 5 ps) and the least inputs did not move.
- Two slips in private work, for the record: a scratch corner deck kept `parameters_fet_tt`
  and so simulated tt at other supplies (discarded); `signoff sim ... access --corner fs`
  without `--at` starts one run per temperature of the rows' `at` (three runs at once); it
  was stopped and rerun as `--corner fs --at temp=125`.

## Figures

sense_amp bench (benches/blocks/sense_amp.spice; ctrl's SAE path, four sense amps, real
colmux_wd, iso), runs in build/signoff/suksleep.sim.sense_amp/spec/sense_amp/CORNER:

| corner | least nom +/- | rt2 +/- | pm200 +/- | p0 +/- | pp200 +/- | least_mv (row, max 10) | offset | SAE to DO rise/fall | TRIP to SAE |
|---|---|---|---|---|---|---|---|---|---|
| tt 1.8 V 27 C | 0.5 / 0.5 | 0.5 / 0.5 | 0.5 / 0.5 | 0.5 / 0.5 | 0.5 / 0.5 | 0.5 | 0.06 mV | 0.333 / 0.474 ns | 164 ps |
| ss 1.62 V -40 C | 1 / 3 | 1 / 3 | 1 / 2.5 | 1 / 3 | 1.5 / 5.5 | 3 | 0.56 mV | 0.493 / 0.726 ns | 225 ps |
| sf 1.62 V -40 C | 0.5 / 1 | 0.5 / 1 | 0.5 / 0.5 | 0.5 / 0.5 | 0.5 / 1.5 | 1 | 0.06 mV | 0.412 / 0.632 ns | 200 ps |
| ff 1.98 V 125 C | 0.5 / 0.5 | 0.5 / 0.5 | 0.5 / 0.5 | 0.5 / 0.5 | 0.5 / 0.5 | 0.5 | 0.06 mV | 0.260 / 0.362 ns | 137 ps |
| fs 1.62 V 125 C | 0.5 / 0.5 | 0.5 / 0.5 | 0.5 / 0.5 | 0.5 / 0.5 | 0.5 / 0.5 | 0.5 | -0.06 mV | 0.432 / 0.596 ns | 200 ps |

Least inputs in mV (positive / negative sign); every 128 mV end read right (trials_ok 10 of
10 at each corner). The bench takes about 1.5 minutes a corner. A first set of runs with the
release at 0.7 ns before SAE gave the same figures except ss (least 3.5 mV, offset 0.69 mV).

Least input: the bisection's floor is 0.5 mV; "after a read of the other sign", judged at SAE's
rise (DO unmoved), 0.9 ns after (before SAE's 1 ns pulse ends) and 1.9 ns after (latch holds).
Offset: flip point of the input after a read of 0, 0.125 mV steps. At ss, -40 C the larger
figures come from speed, not offset: a 0.5 mV input regenerates for about 0.75 ns there (tau
about 115 ps, private run) and misses the 0.9 ns mark; in the macro SAE stays high about
9.5 ns (access, tt), so this margin is the bench's, not the macro's.
Private corner runs (one trial, 0.5 mV, both signs, PCH_B released 0.2 ns after SAE): SA and
SAB dip to 0.71 V (sf) ... 1.03 V (ff) before regenerating, and ZA and ZB stay below 0.08 V
(no early move of the output latch).

access bench (benches/access.spice), schematic:

- tt, 27 C (build/signoff/suksleep.sim.access/spec/access/tt_temp_27.0): t_access_ns 1.906,
  bl_diff_mv 974, do_before_sae 0 of 3 SAE rises, errors 0 of 3 reads, far_swing_wl_fall_mv
  1571. Earlier amp: 1.707-1.739 ns (DR-17); the decision now waits for SAE and the footer's
  delay, about +0.17 ns.
- fs, 125 C (…/access/fs_temp_125.0): t_access_ns 2.324, bl_diff_mv 630, do_before_sae 0 of 3,
  errors 0 of 3.
- tt, 27 C, reltol 2e-3 (private run of the tt deck with `.option reltol=2e-3`, waveform read
  from its raw file; the deck's own readback did not run from the copy's folder): the same
  words (Q 0000, 1111, 0000), no DO moved before SAE (DO moved at most 53 mV, following VDDP's
  dip at the clock edge, with LB at 0 V), every event of the table below within 20 ps.

Waveform read (private rerun of the tt deck with the added saves; far column, bit 3), times
from CLK's rise, 50% crossings:

| event | read word 0 (DO 0) | read word 63 (Q rises) | read word 63 (Q falls) |
|---|---|---|---|
| WLEN rise | 0.693 | 0.707 | 0.699 |
| WL[15] rise | (row 0) | 0.966 | 0.959 |
| RBL fall | 1.017 | 1.028 | 1.022 |
| PCH_B rise (release) | 1.027 | 1.052 | 1.032 |
| SAE rise | 1.307 | 1.309 | 1.309 |
| tail T falls | 1.408 | 1.406 | 1.404 |
| SA or SAB below VDD/2 | 1.460 (SA) | 1.461 (SAB) | 1.463 (SA) |
| DO[3] moves | (stays 0) | 1.648 | 1.787 |
| WL[15] fall | | 1.691 | 1.683 |
| Q3 moves | | 1.821 | 1.921 |
| PCH_B fall | 1.898 | 1.914 | 1.903 |
| SAE fall | 10.805 | 10.806 | 10.805 |

At SAE's rise the sense pair held 792 to 808 mV; SA and SAB were at 1.83 V (held by the
resets) and T at 1.79 V; from the clock edge to SAE, SA, SAB and T stayed above 1.75 V and
DO[3] did not move. The order is the intended one: word line, release, SAE, tail, decision,
DO, Q; the precharge returns only after DO.

## Offset with mismatch (DR-28)

The sa_offset bench (benches/blocks/sa_offset.spice) finds one mismatch sample's offset in one
transient: seven reads through a real colmux_wd, 2.5 ns apart, each input set by bisection on
the flip point between -64 and +64 mV (1 mV), the transient halted after each read and resumed
with the next input. Rows sa_offset_sigma (at most 20 mV, the plan's budget), sa_offset_mean
(reported) and sa_offset_reads (every read judged clean) run it on 200 samples at tt and sf.

- **The first cut's offset was 35 mV of sigma.** With the latch NMOS MN3/MN4 at 1/0.15:
  sigma 35.1 mV, mean 0.46 mV, from -96 to +106 mV over 200 samples at tt (first form of the
  bench, nine reads between -128 and +128 mV). Cause, from threshold shifts put on one device
  of each pair through a source in series with its gate (mismatch off, tt): a 10 mV shift of
  the input device MN1 moved the offset by 9.5 mV, of the latch NMOS MN3 by 13 mV, of MP1, the
  resets MR1 and MR3 and the output buffers by less than the 0.5 mV step. So the latch NMOS'
  mismatch reaches the input whole and more, and at 1/0.15 its sigma(Vt) is 20.4 mV by the
  kit's expression (the input pair's at 3/0.3 is 4.7 mV): 1.41 x 20.4 x 1.3 = 37 mV.
- **Fix: MN3/MN4 at 4/0.15.** The same shifts at other sizes (mismatch off, tt) gave
  estimates of 18 mV at 2/0.15, 13.6 mV at 3/0.15, 11.3 mV at 4/0.15, 14.7 mV at 2/0.3 and
  11.5 mV at 3/0.3; L stays 0.15 for the regeneration (above). Measured, 200 samples:
  sigma 12.6 mV and mean 0.67 mV at tt, 9.97 mV and 0.44 mV at sf, every read clean
  (sa_offset bench, signoff sim). Doubling the latch PMOS as well (2/0.15) changed nothing at
  ss (least input 6 mV) and was not kept.
- **The other corners**, once outside CI, 50 samples each (seeds 1 to 50, `signoff sim
  signoff/suksleep.toml sa_offset --corner C --samples 50 -j 1`): sigma 12.5 mV at ss, 15.5 mV
  at ff, 14.3 mV at fs (means 1.2, 2.2 and 2.1 mV), every read clean. The same 50 seeds give
  14.1 mV at tt and 11.7 mV at sf (12.6 and 9.97 over 200), so ff is the largest, about a tenth
  above tt, and still under the 20 mV budget; the CI rows run tt and sf.
- **A read judged before its output latch had moved.** The first judgement 0.2 ns after SAE's
  fall caught one read of 1,400 at sf (sample 17, input 1 mV against an offset of 1.5 mV) with
  DO at 0.73 V: near the flip point at -40 C the latch took about 1 ns from SAE's rise to
  decide and the output latch 0.3 ns more, and DO was still falling (waveform of that sample's
  run). The bench now judges 0.8 ns after SAE's fall; the same 200 samples gave the same sigma
  and no unclean read.
- **What the wider latch costs** (sense_amp bench, every corner, signoff sim): SAE to DO rise /
  fall 0.348 / 0.490 ns at tt (0.333 / 0.474 before), 0.524 / 0.757 ns at ss (0.493 / 0.726),
  0.268 / 0.370 at ff, 0.434 / 0.653 at sf, 0.454 / 0.618 at fs; least input 0.5 mV at tt, ff
  and fs, 2.5 mV at sf (1 before), 6 mV at ss (3 before; the row's limit is 10 mV), every 128 mV
  end right. Access bench (extracted tiles): 2.893 ns at ss, -40 C (2.845 before), 2.774 ns at
  ss, 125 C (2.752), 1.951 ns at tt (1.933), 2.385 ns at fs (2.366); far pair at SAE and
  every read as before. Active current at tt (power bench, with the header driver's change too):
  123.3 uA against 121.8 uA in the CI run before.
- **Cost.** About 1.65 s a sample on a loaded machine (0.8 s to load the kit and netlist, 1 s
  of transient): 5.6 core-minutes for 200 samples at tt, 5.7 at sf. A maximum step of 50 ps
  instead of 20 ps saved a fifth but moved 3 of 12 samples by the 1 mV step; removing iso
  (DO now loads iso's two NAND gates) saved a quarter and moved none.

## signoff/pending

- sense_amp_offset: removed. Offset with mismatch off 0.06 mV at tt, sf and ff, -0.06 mV at fs, 0.56 mV at ss (sense_amp bench, every
  corner), against 23.7 mV before; the cause was the old output latch's unequal loads.
- sense_amp_tolerance: kept, narrowed: the sense_amp bench gives the same least inputs at
  reltol 1e-3 and 2e-3 at every corner, and the access bench at tt reads alike at both; the
  function bench, where 2e-3 once read words wrong, is not rerun at 2e-3 (not run here).
