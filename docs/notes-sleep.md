# Notes: the sleep state at -40 C (DR-16) and the standby split (DR-18)

Figures are from the schematic (no block is drawn). "sim" is `signoff sim signoff/suksleep.toml
BENCH --corner C [--at temp=T]` before the extracted tiles joined the macro; "private" runs are op-only copies of the
standby bench's deck (its 20 ps transient with the cells held by `.ic`, ss, 1.62 V, -40 C,
gmin 1e-15), with blocks removed and their outputs tied to their sleep levels by ideal sources.

## Bisection (private runs, ss, -40 C, source stepping as the benches did)

| circuit | direct Newton | result |
|---|---|---|
| one column tile; 16 tiles (EN_B, PCH_B, WL ideal) | converges | VVDD 1.220 V, cells held |
| 16 tiles + hdr_drv; + replica column | converges | the same |
| 16 tiles + hdr_drv + per_hdr (VDDP loaded by nothing else) | fails; source stepping fails | fall-back: VVDD 0.92 V, cells metastable (0.28 / 0.38 V) |
| array + always-on cells (hdr_drv, per_hdr, iso) + an NMOS 0.42/1 from VDDP to VSS on ENP_B | converges (9 s) | VDDP 5 nV, VVDD 1.220 V |
| the same + row decoder, or + ctrl, or + colmux_wd (each alone) | fails; source stepping fails | ctrl: fall-back VVDD 0.919 V, cells at 0 V |
| ctrl alone, VDDP an ideal 0 V source | fails; source stepping completes | ctrl's nodes at 0.26 to 0.52 V |
| ctrl alone, its n-wells on VDDP | converges (48 iterations) | every node within picovolts of 0 V |
| whole macro after the fixes below, source stepping | fails | (fall-back) |
| whole macro after the fixes below, dynamic gmin stepping | completes (293 iterations, 54 s) | VDD 1.62 V, VDDP 5.1 nV, VVDD 1.2194 V, cells held |

Before the fixes the whole macro failed source stepping (VDDP 0.756 V, VVDD 0.92 V, cells
metastable in ngspice's fall-back) and gmin stepping settled a crowbarring mid-level solution.
At tt, 27 C, after the fixes, gmin stepping and source stepping find the same point (VDDP
0.127 uV, VVDD 1.5071 V), in 246 and 392 iterations (private, access deck at tt).

## Causes

- **VDDP had no DC level in sleep.** With the 240 um header open nothing held VDDP: its level
  was the header's leakage (about 0.5 pA at ss, -40 C) against the periphery's. At -40 C the
  periphery's NMOS leak about 0.05 fA/um (at 50 mV; ss), so VDDP rose to 0.66-0.76 V, where
  the periphery's latches are bistable; the earlier discharge-device try (an NMOS on ENP_B) was
  right but not enough, since the causes below remained.
- **The sense lines rested on leakages.** SBL/SBLB were fed from the bit lines (at VVDD)
  through the off read mux and drained through the off precharge devices to VDDP (0.185 V at
  tt, 27 C; DR-16).
- **PMOS n-wells on VDD in the gated domain.** ctrl (and its dffr registers) and colmux_wd's
  write driver (MPDI, MPWD, MPWDB) had their PMOS n-wells on the always-on VDD while their
  sources sat on VDDP. In sleep each drain's junction to that well (and the solver's gmin across
  it, 1 fS at gmin 1e-15, already more than the devices' own leakage at -40 C) fed its node while
  only an off NMOS drained it: every node of ctrl sat at a ratio of leakages (60-190 mV at tt,
  27 C; 0.26-0.52 V at ss, -40 C: go_d 0.42 V, the registers' slave nodes 0.52 V), half on the
  gates it drives. No Newton method found that point at -40 C. The row decoder and the sense
  amplifiers already had their wells on VDDP.

## Fixes

- `cells/sleep_hold.sch` (new block, always-on devices in the gated periphery, placed by
  cells/suksleep.sch, the top): on SLP = ENP_B (at VDD while the periphery
  header is open, 0 from the first wake stage on) an NMOS 0.42/1 holds VDDP at 0 V and an NMOS
  0.42/0.5 holds each of SBL[3:0] and SBLB[3:0] at 0 V. Outside sense_amp.sch (its DR-14
  redesign came separately) and outside colmux_wd (no new pin there). Load on ENP_B: about 18 fF more on 75 fF.
- ctrl and dffr: every PMOS n-well on VDDP (cells/ctrl.sch and dffr.sch: the gate cells' bodies on VDDP); the VDD
  pin of ctrl and dffr is left in place, now unused.
- colmux_wd: MPDI, MPWD, MPWDB n-wells on VDDP. The mux and select PMOS stay on VDD (the mux's
  bit-line side sits at VVDD in sleep), and so do the SBL precharge devices (their drains are
  held by sleep_hold).
- The macro benches (access, function, power, standby, wake) take the sleep operating point by
  dynamic gmin stepping first at every temperature and source stepping second; they used gmin
  stepping only above 100 C. This is the solver's part of the fix: with the circuit's sleep
  levels in place, gmin stepping no longer meets the mid-level solution, while source stepping
  still fails at ss, -40 C. benches/lib/sleep_op.ngs still refuses a wrong point (unchanged
  judge), and a run that finds none still fails. No temperature continuation was needed.

Tried and not kept (private runs): `.option pivtol=1e-22` (the default 1e-13 lies above the
conductance of a sleeping node at -40 C): the row decoder case then converged by source
stepping, the whole macro did not. gmin 1e-18 with it: no help. Carrying a 27 C point down in
temperature through successive transients does not work in ngspice: each transient's operating
point starts afresh from its junction guesses (a 0 C step after an accepted 27 C point went
back to source stepping).

Still resting on leakages in sleep, by design: the stack nodes of always-on NAND gates (iso,
the colmux select gates, the sequencer's cells), a few thermal voltages above VSS between two
off NMOS, and WD/WDB inside colmux_wd (fed from the bit lines through the off write pass gate,
drained by the driver's off devices to 0 V). None of them kept the operating point from being
found.

For the sense amplifier: nothing is needed inside it. It keeps its n-wells on VDDP and takes no
path from an always-on node in sleep; with SBL/SBLB and VDDP held at 0 every node of it sits at
0 V (printed for the first-cut amplifier; the DR-14 one resets its internal nodes to VDDP while
SAE is low, so they follow VDDP to 0, but its nodes were not printed in sleep).

## Figures

After these fixes and `gminfactor=2` (docs/design-notes.md, "The sleep state at -40 C"), the CI
run on 0584f37 (extracted tiles) found the sleep point at every corner: function, access and
wake gave their figures at ss and sf, -40 C (access_ns 2.845 ns at ss, -40 C; wake ratio 27.2 %
ss, 29.5 % sf), and standby at ff, 125 C read 0.1436 uA (array 0.1077, periphery 0.0003,
always-on 0.0356 uA; README.md, Results).
