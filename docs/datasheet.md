# suksleep datasheet

64 words by 4 bits of six-transistor SRAM for SKY130, with per-column PMOS header power gating,
diode-connected PMOS retention clamps, a replica column that times sense enable and word-line
reset, and a sequencer for fast or soft wake. Supply 1.62 to 1.98 V; data retained asleep from
-40 to 125 C.

Every figure names the run that made it and says what it was simulated on:

- **extracted**: the macro benches (function, access, standby, wake, power) run on the drawn
  column tiles and replica column as extracted by Magic (capacitance only), with the rest of
  the macro (periphery, sequencer in kit cells) on its schematic with estimated wire loads;
- **schematic**: the cell and sense-amplifier benches, and the setup and hold bench
  (benches/char/pins.spice: the periphery on its schematic, the replica column extracted);
- **model**: the margin-and-yield model (suksleep/model.py): each butterfly lobe (and each write
  side) linear in the six devices' Vth shifts, with sensitivities from Vth-shift runs of the
  **schematic** cell at the corner and sigmas from the kit's mismatch expression; its figures
  come from `make model-table` (docs/model.md; the model bench's nominal runs, `signoff sim
  signoff/suksleep.toml model --samples 0`, 2026-12-26, on the tree of commit d57e8b7).

"CI run" is `bash .ci/run` on a clean clone of commit a8bf518 (2026-12-27, 48.5 minutes; README.md,
Results, gives its figures; each figure of README's table that the run on 8cdb892 also gave is
the same, but for the sensing-window rows, hold_gmin and the model's agreement, which are
measured anew). Its circuit is the macro with the main periphery header on a line of its own
(DR-26) and the sense amplifier's latch NMOS at 4/0.15 (DR-28). "char run" is one of the runs
outside CI, made by the targets of mk/datasheet.mk and recorded, failures too, in docs/char.md
with its exact command, date and commit; the char runs date from before those two changes, which
the text says where it quotes them. Nothing here is signed off: only SIGNOFF PASS is, and `signoff/pending` lists what
is unmet or not built.

## Pins

Checked against cells/suksleep.sch (build/netlist/suksleep.spice), cells/ctrl.sch and
rtl/wake_seq.sv; `make pins-path` lists what each input reaches (docs/char.md).

| pin | dir | function |
|---|---|---|
| VDD, VSS | supply | one supply; n-wells of the array and the always-on cells on VDD, of the gated periphery (ctrl, decoder, sense amplifiers, write drivers) on VDDP behind the periphery header |
| CLK | in | the rising edge samples CE, WE, A and D into ctrl's registers and SLEEP (and FAST) into the sequencer's state; high for at least 9 ns at 50 MHz (45 % of the cycle): READY follows the falling edge after a wake, and VDDP is held to be up 1 ns before it (rows hdr_vddp_up and wake_vddp_ready) |
| CE, WE | in | access enable, taken only while READY = 1 (ctrl registers CE AND READY); WE 1 write, 0 read. Hold low while asleep, from the rising edge that opens the headers to the edge that starts a wake (the reason is below the table) |
| A[5:0] | in | A[5:2] row, A[1:0] column; word = 4 * row + column; registered. Hold low while asleep, from the rising edge that opens the headers to the edge that starts a wake (the reason is below the table) |
| D[3:0] | in | write data, registered. Hold low while asleep, from the rising edge that opens the headers to the edge that starts a wake (the reason is below the table) |
| Q[3:0] | out | the last word read (the sense amplifiers' output latches, through iso); held through writes; 0 from the rising edge that opens the headers until READY rises again (Q = DO AND QEN) |
| SLEEP | in | 1 = standby; the rising edge that sees SLEEP = 1 still takes its access; READY falls on the next falling edge; the next rising edge opens every header; CLK may stop from that second rising edge on. SLEEP = 1 during a soft wake aborts it |
| FAST | in | read only at the rising edge that starts a wake (SLEEP = 0 while asleep): 1 fast wake, 0 soft wake |
| RST_N | in | asynchronous reset of the sequencer (active low), to asleep |
| READY | out | 1 while the array is powered and accesses are taken; launched on CLK's falling edge |

A, D and WE while asleep: each goes straight into one of ctrl's registers, whose input
transmission gate's PMOS has its n-well on VDDP, so a high level on any of them feeds the
unpowered periphery through that junction, and the standby current then fails the
specification's 2 uA limit. CE reaches only a gate input (the NAND with READY); the standby
figures are for CE low too, the only level run.

## Timing diagram

Edges as the benches drive them (benches/lib/drive.ngs, benches/lib/macro.spice): clock 50 MHz,
every input from its source through 50 ohm with 100 ps edges, changing 0.3 ns after a rising
edge; Q and READY into 10 fF; the supply through a package of 2 ohm, 2 nH, 20 pF. Inside ctrl
(scripts/draw_ctrl.py): CLKD is CLK delayed by six inverters, later than the registers'
clock-to-Q; WLEN = CLKD AND GO AND NOT TRIP opens the word line; TRIP is set when the replica
bit line RBL falls, which ends WLEN (and WEN) and, on reads, raises SAE; PCH_B = WLEN OR RWL
holds precharge off until the far word line is low. The sequencer's states follow
rtl/wake_seq.sv.

```
 read and write (edge n samples the access; Q valid t_access after it)
 CLK      __/~~~~~~~~~\_________/~~~~~~~~~\_________/~~~~
            n                   n+1                 n+2
 A,WE,CE  =X== read a ======X==== write b =====X=========   change >= t_setup before, >= t_hold after
 D        =X================X==== data b ======X=========
 WLEN     ____/~~~\______________/~~~\__________________    CLKD rise to TRIP (replica)
 SAE      _______/~\_____________________________________    reads only, at TRIP
 Q        ==old==X=== word a =================== ... ====    read: valid t_access after edge n;
                 ^ t_access                                   unchanged by the write at n+1

 sleep entry (SLEEP = 1 seen at edge k)
 CLK      __/~~~~~\_____/~~~~~\_____/~~~~~\______________  (may stop low from edge k+1 on)
            k           k+1         k+2
 SLEEP    =X~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
 state    AWAKE | ENTER       | ASLEEP
 READY    ~~~~~~~~~~\____________________________________   falls at the falling edge after k
 EN[3:0]  1111          |0000_____________________________   headers open at edge k+1
 Q        == read at k =|0_________________________________   the access at k finishes; Q = 0 from k+1

 fast wake (SLEEP = 0, FAST = 1 seen at edge w)
 CLK      __/~~~~~\_____/~~~~~\_____/~~~~~\______
            w           w+1         w+2
 state    ASLEEP| AWAKE
 EN,ENP   0000  |1111, 1                          all fingers and the periphery header at once
 READY    __________/~~~~~~~~~~~~~~~~~~~~~~~~~~~   rises at the falling edge after w
 array    ready t_ready after edge w (every VVDD, RBL, bit line within 20 mV; VDDP before READY)
 access   first access sampled at w+1

 soft wake (SLEEP = 0, FAST = 0 seen at edge w)
 CLK      __/~~~\___/~~~\___/~~~\___/~~~\___/~~~\___
            w       w+1     w+2     w+3     w+4
 state    ASLEEP| T0    | T1    | T2    | AWAKE
 ENP      0     |1                                 periphery header (trickle device, then main with finger 1)
 EN[3:0]  0000  |0001   |0011   |0111   |1111      finger 0 (long-L trickle), then 1, 2, 3
 READY    ______________________________/~~~~~~~   rises at the falling edge after w+3
 access   first access sampled at w+4
```

Where each edge's timing comes from: the inputs' 0.3 ns after the edge, the 100 ps edges and
the 50 ohm sources are the benches' stimuli (benches/lib/drive.ngs, macro.spice); t_setup and
t_hold are the char runs below; t_access is the access bench (CI run and char runs); the
sequencer's edges (READY on the falling edge, one state a rising edge, the clock-stop rule) are
rtl/wake_seq.sv, checked by its bench (tb/, CI run) and by the function bench's pattern 4 at
transistor level (CI run, extracted); t_ready is the wake bench (CI run, extracted).
Inside ctrl at tt, 1.8 V, 27 C (the pins bench's waveform, **schematic** periphery; docs/char.md):
from CLK's 50% to clki 0.10 ns, to the registers' outputs 0.38 to 0.43 ns, to CLKD 0.58 ns and
to WLEN's rise 0.74 ns; in a write, RBL falls at 1.18 ns and WLEN at 1.54 ns.

## Input setup and hold, clock to Q

Setup and hold are reported, not locked. They come from benches/char/pins.spice (char runs:
`make char`, i.e. `signoff sim char/char.toml pins --corner C` for C = ss_m40, ss_125, ff_125,
ff_m40, 2026-12-25, on the deck of commit 8af741f; docs/char.md gives each run's command, date and
commit). **Schematic**: the macro's periphery on its schematic (the sequencer in kit cells),
with the drawn replica column extracted and each column tile replaced by its loads; A, D, WE and
CE reach nothing but ctrl's registers and SLEEP nothing but the sequencer (`make pins-path`,
docs/char.md), so the array is not on any of these paths. Offsets are from the input's 50% to
CLK's 50%, both at their 50 ohm sources with 100 ps edges; a capture is right when the
register's output is on the right side of VDDP / 2 at CLKD's rise (when ctrl uses it) and until
the next edge (SLEEP: when READY shows the state taken). Bisected to 10 ps in 8 steps, the
figure is the least offset found right; negative setup means the input may change after CLK's
edge, negative hold that it may change before it. Worst of a rising and a falling input.

| figure (ps) | ss, 1.62 V, -40 C | ss, 1.62 V, 125 C | ff, 1.98 V, 125 C | ff, 1.98 V, -40 C |
|---|---|---|---|---|
| A[5:0], D[3:0], WE: setup | -110 | -70 | -40 | -50 |
| A[5:0], D[3:0], WE: hold | 160 | 150 | 90 | 80 |
| CE: setup | 170 | 90 | 40 | 50 |
| CE: hold | 20 | 20 | 20 | 30 |
| SLEEP: setup, wake (SLEEP falling) | 490 | 410 | 200 | 210 |
| SLEEP: setup, entry (SLEEP rising) | 190 | 200 | 90 | 80 |
| SLEEP: hold, stays asleep (SLEEP falling after the edge) | -480 | -370 | -190 | -190 |
| SLEEP: hold, stays awake (SLEEP rising after the edge) | -180 | -190 | -80 | -70 |
| read access, clock to valid Q (ns) | 2.893 (signoff sim) | 2.774 (signoff sim) | 1.571 (signoff sim) | 1.4225 * |

Every A, D and WE pin has the same figure at each corner (each goes straight into a dffr of
ctrl); CE goes through NAND(CE, READY) and an inverter first, which moves its window earlier (more setup, less hold). The
benches change every input 0.3 ns after CLK's edge: against the largest hold, 160 ps at ss,
-40 C, that leaves 140 ps. FAST was not characterised (it is read only at the edge that starts
a wake, through the same kind of gates as SLEEP).

Read access (clock to valid Q) is the access bench's (**extracted**): the far row and column,
CLK's 50% to the last Q bit's 50%, worst of a rising and a falling Q, Q into 10 fF.
\* At ff, 1.98 V, -40 C the first char runs found no DC sleep operating point of the macro to
start from (docs/char.md, Failures); since the benches' second try (gmin stepping in steps of up
to 10, docs/design-notes.md) they do: `signoff sim signoff/suksleep.toml access --corner ff --at
temp=-40 --samples 0` (2026-12-26, on the tree of 440e879), 0 words wrong; kept as the CI row
access_ff_cold.

| read access (ns) | -40 C | 27 C | 125 C | source |
|---|---|---|---|---|
| ss, 1.62 V | 2.893 | 2.783 | 2.774 | signoff sim (-40, 125 C; limit 5 ns); char run (27 C) |
| tt, 1.8 V | 1.946 | 1.951 | 2.018 | signoff sim |
| ff, 1.98 V | 1.4225 * | | 1.571 | signoff sim |
| fs, 1.62 V | | | 2.385 | signoff sim |
| sf, 1.62 V | 2.554 | | | signoff sim |

"signoff sim" is `signoff sim signoff/suksleep.toml access --corner C --at temp=T -j 1` with the
sense amplifier's latch NMOS at 4/0.15 (DR-28, docs/notes-sense.md), which adds 0.013 to
0.048 ns to the CI run's figures before it (ss 2.845 and 2.752 ns, tt 1.933, ff 1.557, fs 2.366,
sf 2.531 ns); the ff, -40 C figure (\*) and the char run at ss, 27 C were taken before it. These
signoff sim runs capped the step at 50 ps with chgtol at ngspice's default; the CI run (chgtol
1e-15, a 1 ns cap: docs/design-notes.md, the macro benches' cost) reads ss 2.861 ns (-40 C) and
2.757 ns (125 C), tt 1.918, ff 1.514, sf 2.539 and fs 2.363 ns at the rows' corners.
The char runs are `signoff sim signoff/suksleep.toml access --corner C --at temp=T --samples 0`
(scripts/ds_runs.sh, 2026-12-25, commit 7abb003): 0 words wrong, 0 reads whose DO moved before
SAE, far bit-line difference at SAE 1,028 mV (tt, -40 C), 665 mV (tt, 125 C), 755 mV (ss, 27 C).

## Currents over temperature

All from the extracted tiles (char runs: `make datasheet-runs`, scripts/ds_runs.sh, each
`signoff sim signoff/suksleep.toml power|standby --corner C --at temp=T --samples 0`,
2026-12-25, commits 7b77115 and 7abb003; the 27 C power run and the ff 125 C standby run lie within
0.04 % of the CI runs' figures: 121.775 uA (CI run: 121.773 uA) and 0.1435 uA (CI run on 7d28023; 0.1447 uA in the CI run,
the always-on share)). These runs held the cells by `.ic`, before 53fe61a.
These runs are from before the main periphery header's own line and the sense amplifier's wider
latch NMOS (DR-26, DR-28): with both, `signoff sim signoff/suksleep.toml power --corner tt -j 1`
reads 123.3 uA and 44.0 mV at 27 C, and the standby bench 0.1428 uA at ff, 125 C (array 0.1071,
periphery 0.0004, always-on 0.0353 uA); the other temperatures were not run again. The CI run
on ce9f004 (power bench at reltol 3e-3) reads 123.39 uA and 43.85 mV at tt, 27 C, and the
same 0.1428 uA at ff, 125 C.

| figure | corner | -40 C | 27 C | 85 C | 125 C | limit |
|---|---|---|---|---|---|---|
| active current, reads and writes alternating at 50 MHz (uA) | tt, 1.8 V | 118.8 | 121.8 | 124.9 | 130.0 | <= 150 at tt, 27 C |
| active header droop, deepest VVDD below VDD (mV) | tt, 1.8 V | 42.7 | 44.0 | 44.7 | 46.0 | none |
| standby current, headers open, clock stopped, A, D, WE and CE low (nA) | tt, 1.8 V | 0.2 * | 2.7 * | 4.0 * | 41.4 | |
| standby current, headers open, clock stopped, A, D, WE and CE low (nA) | ff, 1.98 V | -3.6 ** | -1.4 * | 33.0 | 143.5 | <= 2000 at ff, 125 C |
| of which array (17 columns' headers and clamps) (nA) | ff, 1.98 V | | 0.3 * | 14.8 | 107.1 | |
| of which periphery through per_hdr (nA) | ff, 1.98 V | | 0.03 * | 0.04 * | 0.4 * | |
| of which always-on cells and wells (nA) | ff, 1.98 V | | -1.7 * | 18.2 | 36.0 | |
| clamped VVDD asleep (V) | tt / ff | 1.415 / ** | 1.507 / 1.669 | 1.558 / 1.675 | 1.565 / 1.671 | |

\* Below a few nA the standby bench's mean (over 20 to 60 ns of a transient from the DC sleep
point) is within the transient's numerical error, and some means are negative: read these as
"a few nA or less". \*\* At ff, 1.98 V, -40 C: found since the benches' second sleep-point try
(`signoff sim signoff/suksleep.toml standby --corner ff --at temp=-40 --samples 0`, 2026-12-26,
on the tree of 440e879; VVDD 1.608 V), a figure below the bench's resolution.

![Standby current against temperature, tt and ff](img/standby_temp.png)

![Active current against temperature, tt](img/active_temp.png)

## Wake currents, fast against soft

Peak supply current through the package (2 ohm, 2 nH, 20 pF, Q = 5) from the DC sleep point,
**extracted** tiles; soft wake's peak as a share of fast wake's (limit 40 %, every corner):

| corner | fast wake peak (mA) | soft wake peak (mA) | soft / fast | fast wake to read-ready (ns) | source |
|---|---|---|---|---|---|
| tt, 1.8 V, 27 C | 3.90 | 0.74 | 18.9 % | 4.05 | CI run |
| ss, 1.62 V, -40 C | 2.97 | 0.69 | 23.3 % | 6.15 (stretch limit 15) | CI run |
| ff, 1.98 V, 125 C | 4.26 | 0.95 | 22.2 % | 3.6 | CI run |
| sf, 1.62 V, -40 C | 3.05 | 0.75 | 24.7 % | 6.15 | CI run |
| fs, 1.62 V, 125 C | 3.62 | 0.62 | 17.2 % | 4.35 | CI run |

The CI run's wake bench caps the step at 100 ps with chgtol 1e-15 (docs/design-notes.md, the
macro benches' cost). Before that change, `signoff sim signoff/suksleep.toml wake --corner
tt,ss,ff,sf,fs -j 1` on the same circuit (50 ps cap, chgtol at ngspice's default) gave 18.6, 24.1,
21.8, 24.5 and 17.6 % and the same ready times but 6.1 ns at ss. The CI run before the main
periphery header had a line of its own (it was on finger line 1) gave 23.4, 27.2, 25.1, 29.5 and
21.1 % and 3.75, 6.2, 3.3, 6.4 and 3.95 ns (docs/design-notes.md, the header lines).

Read-ready is the time from the wake's closing edge until every column's VVDD, the replica's,
RBL and every bit line lie within 20 mV of VDD, and VDDP does before the falling edge that
raises READY (VDDP came back 2.05 ns tt, 2.85 ss, 1.85 ff, 2.6 sf and 2.6 ns fs after the
edge, 1.75 to 3.55 ns before the bit lines: `signoff sim signoff/suksleep.toml wake` at each
corner, 2026-12-27, commit 2e60440, **extracted** tiles; row wake_vddp_ready, at most 9 ns). The plot is the char run `make
datasheet-wake` (scripts/wake_wave.sh: `signoff sim signoff/suksleep.toml wake --corner tt
--samples 0`, 2026-12-26, commit 7249c29, which printed peak_fast_ma 3.9792, peak_soft_ma 0.74106,
peak_ratio_pct 18.623, t_ready_fast_ns 4.05, as the earlier signoff sim at tt, before the wake
bench's 100 ps cap; then its own run.sp rerun with a
`wrdata` of i(lpkg) before each transient's `linearize`, which printed the same ratio), drawn by
scripts/plot_datasheet.py. The fast wake closes every header finger and the periphery header at
once and the package rings; the soft wake closes the periphery's trickle device and each
column's long-L trickle finger at the first edge, then fingers 1 (with the periphery's main
header, whose own line closes it over 1 to 3 ns), 2 and 3 on the next rising edges; the later
spikes are the clock's edges.

![Supply current through the package during a fast and a soft wake at tt](img/wake_tt.png)

## Margins (200 fixed-seed mismatch samples a corner)

Read SNM (butterfly, word line on, at the active VVDD behind the closed header) and write margin
(the bit-line voltage that flips the cell), **schematic** bit cell, 200 fixed-seed mismatch
samples a corner; hold SNM below it (how it is taken: after the plots). Mean and sigma are the
char runs' (`make datasheet-mc`: `signoff sim signoff/suksleep.toml cell --corner tt --samples 200 -j 1` and `... --corner ss,ff,sf,fs
--samples 200 -j 1`, 2026-12-25, commit 8af741f; nothing that simulates changed since 7d28023): the
fixed seeds draw the same samples as CI, and mean - 5 sigma repeats the CI run's figure at every
corner to the 0.1 mV (README.md). The column "model" gives the margin-and-yield model's mean /
sigma / mean - 5 sigma (**model**, docs/model.md), at the same corner and conditions.

| figure (mV) | corner | mean | sigma | mean - 5 sigma | CI run, mean - 5 sigma | limit | model |
|---|---|---|---|---|---|---|---|
| read SNM | tt | 365.7 | 9.44 | 318.5 | 318.5 | >= 50 | 365.1 / 9.12 / 319.6 |
| read SNM | ss | 369.0 | 8.90 | 324.5 | 324.5 | >= 50 | 368.5 / 8.74 / 324.8 |
| read SNM | ff | 321.0 | 10.08 | 270.7 | 270.7 | >= 50 | 320.5 / 9.66 / 272.2 |
| read SNM | sf | 297.1 | 8.84 | 252.9 | 252.9 | >= 50 | 296.6 / 8.56 / 253.8 |
| read SNM | fs | 370.9 | 9.62 | 322.8 | 322.8 | >= 50 | 370.3 / 9.43 / 323.1 |
| read SNM, 125 C | sf | 273.2 | 9.49 | 225.7 | 225.7 | >= 50 | not run |
| write margin | tt | 746.8 | 20.40 | 644.8 | 644.8 | >= 150 | 747.4 / 20.34 / 645.7 |
| write margin | ss | 610.4 | 20.04 | 510.2 | 510.2 | >= 150 | 610.9 / 19.83 / 511.7 |
| write margin | ff | 854.5 | 20.18 | 753.6 | 753.6 | >= 150 | 856.6 / 19.55 / 758.9 |
| write margin | sf | 744.6 | 19.97 | 644.8 | 644.8 | >= 150 | 744.2 / 19.82 / 645.1 |
| write margin | fs | 532.4 | 20.72 | 428.7 | 428.7 | >= 150 | 533.0 / 20.70 / 429.5 |
| hold SNM, 1.62 V, -40 C | tt | 443.5 | 8.74 | 399.8 | 399.8 | >= 80 | 443.2 / 7.33 / 406.6 |
| hold SNM, 1.62 V, 125 C | tt | 561.0 | 7.98 | 521.1 | 521.1 | >= 80 | 562.9 / 6.47 / 530.5 |
| hold SNM, 1.62 V, -40 C | ss | 445.0 | 8.56 | 402.2 | 402.2 | >= 80 | 441.0 / 7.68 / 402.6 |
| hold SNM, 1.62 V, 125 C | ss | 581.8 | 8.85 | 537.6 | 537.6 | >= 80 | 578.7 / 7.28 / 542.3 |
| hold SNM, 1.62 V, -40 C | ff | 441.4 | 8.79 | 397.5 | 397.5 | >= 80 | 443.4 / 7.39 / 406.5 |
| hold SNM, 1.62 V, 125 C | ff | 535.4 | 7.87 | 496.1 | 496.1 | >= 80 | 538.4 / 7.15 / 502.7 |
| hold SNM, 1.62 V, -40 C | sf | 347.6 | 8.41 | 305.5 | 305.5 | >= 80 | 335.2 / 7.77 / 296.4 |
| hold SNM, 1.62 V, 125 C | sf | 413.7 | 9.47 | 366.4 | 366.4 | >= 80 | 416.4 / 8.59 / 373.5 |
| hold SNM, 1.62 V, -40 C | fs | 547.9 | 10.71 | 494.3 | 494.3 | >= 80 | 549.5 / 7.76 / 510.7 |
| hold SNM, 1.62 V, 125 C | fs | 606.5 | 6.04 | 576.3 | 576.3 | >= 80 | 607.4 / 5.18 / 581.5 |

Read SNM is weakest at sf (the faster nfet against the slower pfet) and falls with heat, so
its worst point is sf at 125 C, not the locked sf corner at -40 C: the row above is `signoff sim
signoff/suksleep.toml cell --corner sf --at temp=125 -j 1` (200 samples, the cell rows' seeds),
and the project rows rsnm_mean_sf_hot and rsnm_sigma_sf_hot and the goal rsnm_m5s_sf_hot_mv hold
it in CI (the same figures in the CI run). Writing is hardest at fs, whose locked corner (125 C) is its worst point.

The model against the transistors: its read-SNM mean lies 0.5 to 0.6 mV below the
200-sample mean at every corner (the goals model_rsnm_error_*_mv, the model's mean less the
cell bench's 200-sample mean rsnm_mean_* at each corner: see README.md for the CI run's
figures); its sigma is 2 to 4 %
below the samples'. Write margin agrees within 5.3 mV at mean - 5 sigma. Hold SNM at mean - 5
sigma agrees within 9.4 mV at 125 C and within 16.4 mV at -40 C (the model's clamped supply comes
from its own column asleep, with the column mux and periphery header on its bit lines as in the
hold bench; its hold sigma is up to 28 % below the samples' at fs, -40 C). The model's yield of all 272 cells at mean - 5 sigma is 0.997 to 0.998 (read) and 0.9997 to 0.9998
(write); at the specification's margins (50 and 150 mV) no cell fails within the
double's precision. Aged read SNM (pull-up |Vth| +110 mV, pull-down Vth +125 mV on the devices that
a stored value stresses), mean - 5 sigma: 238.5 mV at ss (stretch row aged_rsnm_m5s, at least
20 mV; 324.8 mV unaged), least 177.4 mV at sf; with the shifts on both halves (data that toggles)
289.3 mV at ss (docs/model.md). The aging section below follows these drifts through a life. The histogram below carries the model's normal at tt (mean
365.1 mV, sigma 9.13 mV; `make datasheet-plots` reads them from `make model-table`'s tt run).

The read butterfly and the write-margin sweep are the nominal cell at tt, 1.8 V, 27 C
(**schematic**; `signoff sim signoff/suksleep.toml cell --corner tt --samples 0 -j 1`,
2026-12-25: read SNM 373.3 mV, write margin 758 mV, read current 95.8 uA); the histogram is the
200 samples at tt (mean 365.7 mV, sigma 9.44 mV). Plots by scripts/plot_cell.py from those two
runs' files (rsnm_q.dat, rsnm_qb.dat, wm_l.dat, wm_r.dat; each sample's post.log).

![Read butterfly at tt](img/read_butterfly_tt.png)

![Write-margin sweep at tt](img/write_margin_tt.png)

![Read SNM over 200 mismatch samples at tt](img/rsnm_mc_tt.png)

![Hold butterfly at the clamped supply, tt, 1.62 V, -40 C](img/hold_butterfly_tt_cold.png)

Hold SNM is taken at the clamped VVDD of a sleeping column: the hold bench solves the DC
operating point of one **extracted** column tile asleep (headers open, clamp on, 1.62 V), then
draws the butterfly of a **schematic** bit cell at that VVDD, word line off. The hold rows'
mean and sigma are the char runs `make datasheet-hold-mc` (`signoff sim signoff/suksleep.toml
hold --corner C --samples 200 -j 1`, one run a corner, each at -40 and 125 C; 2026-12-26, commits
4ea461b to fa863cf; the same fixed seeds as CI; signoff sim exits 1 on each, since hold_gmin is
missed at -40 C as in CI). At -40 C the clamped level rests on the simulator's gmin
(signoff/pending: hold_gmin; the bench takes gmin 1e-15, where VVDD reads 50 to 90 mV low, so the
hold SNM errs on the safe side). The plot is that tt run's sample 1 at -40 C (VVDD_clamp
1.240 V, hold SNM 458.7 mV), drawn by scripts/plot_datasheet.py from the sample's
hsnm_q.dat and hsnm_qb.dat.

## Aging over the mission profile

Calibration words are written once and then held for the vehicle's life, so each cell's
pull-up on its 1 side (NBTI) and pull-down on its 0 side (PBTI) carry the bias-temperature
stress, and both weaken the read margin's guarding lobe. The model's aging mode
(suksleep/aging.py, `make aging`, docs/aging.md) gives every figure of this section from the
**model**: the schematic cell with each point's mean drifts applied, its sensitivities from its
own runs, and the kit's mismatch widened by the drift's trap-number spread.

The drift is dVth = D t_eq^n with n = 1/6. D is set by the specification's 110 mV (pull-up) and
125 mV (pull-down) after 1e6 s at 1.98 V and 125 C. Each phase's equivalent time is weighted by
the drift's acceleration, exp(beta (V - 1.98 V)) exp(-(Ea/k)(1/T - 1/398 K)) to the sixth power,
with beta = 2 /V, Ea = 0.1 eV and a trap factor of 2. These three values are assumptions of the
project, with their reasons in suksleep/aging.py. The profile is an assumption too
(suksleep/mission_profile.toml):

| phase | mode | hours in 15 years | VDD (V) | temp (C) | cell supply at sf (V) |
|---|---|---|---|---|---|
| drive: cold start, mild, warm, hot | active, 1e5 reads/s | 100, 2,400, 7,000, 2,000 | 1.8 | -40, 25, 85, 105 | 1.8 |
| drive, hot at high line | active, 1e5 reads/s | 500 | 1.98 | 125 | 1.98 |
| parked: cold, mild, summer, hot soak | sleep (clamped) | 4,000, 74,000, 35,000, 5,000 | 1.8 | -40, 25, 50, 85 | 1.318 to 1.385 |
| unpowered | off | 1,490 | 0 | 25 | 0 |

The 500 hot, high-line hours make 71 % of the life's equivalent stress and the parked hours
0.15 %. After 15 years the pull-up of the 1 side has drifted 128.6 mV, the pull-down of the 0
side 146.1 mV, and the pass gate of the 0 side 20.1 mV (its word line's duty is 6.7e-6).

![Read SNM mean - 5 sigma through life at sf, 1.62 V, 125 C (model)](img/aging_rsnm.png)

| figure, static data (model) | fresh | after 15 years | limit |
|---|---|---|---|
| read SNM mean - 5 sigma, sf, 1.62 V, 125 C (the least) | 226.9 mV | 158.4 mV | >= 50 mV |
| read SNM mean - 5 sigma, sf, 1.62 V, -40 C | 253.8 mV | 167.3 mV | >= 50 mV |
| write margin mean - 5 sigma, fs, 1.62 V, 125 C (the least) | 429.5 mV | 410.7 mV | >= 150 mV |
| hold SNM mean - 5 sigma, sf, 1.62 V, -40 C (the least) | 296.4 mV | 241.8 mV | >= 80 mV |
| yield of the 256 array cells, read, write and hold combined, every corner | 1 - 2.6e-63 or better | 1 - 5.8e-40 or better | (a normal tail this deep says only that no cell is expected to fail) |

The CI rows aging_eol_rsnm_m5s (sf at both temperature ends, at least 50 mV) and aged_rsnm_m5s
hold these figures, and the aged cell's Monte Carlo checks the model. At ss the 200 samples
aged by the specification's static drifts have a read-SNM mean of 301.00 mV, against the model's
300.63 mV. With data that toggles, the read margin at sf after 15 years is 237.7 mV at -40 C and
238.6 mV at 125 C. At the rate of this profile, the static read margin would reach 50 mV after about 3,200
years at sf, 125 C. The retention clamp cuts the pull-up's drift from 133.4 to 128.6 mV (the same
life asleep at VDD) and lengthens that life by about a quarter. Since the drift comes from the hot
driving phases, the clamp's part in aging is small. One write margin of the table (ss, -40 C,
5 years, static data) is a listed miss, because its sweep's operating point fell back to a
transient one (docs/design-notes.md). The figures are those of `make aging` on commit 044e283;
the CI run on 797ac5d gives the same end-of-life read margins at sf (158.39 mV at 125 C and
167.30 mV at -40 C) and the aged cell's Monte Carlo above.

## Function

Function bench, CI run, **extracted**: checkerboard, all ones and all zeros written to all 64
words and read back at tt, the checkerboard at every corner, and at every corner a pattern kept
through sleep with a fast and a soft wake (pattern 4). Word A holds A[5:2] xor A[1:0] xor 1010
through sleep and both wakes, and the one-hot words 0001, 0010, 0100 and 1000 are written over
words 0, 5, 10 and 15 and read back at once and after two sleeps, so pattern 4's reads also check
the decoding and the order of the data bits from D to the columns and from the columns to Q;
every read after a mode change expects a word that a lost access cannot show. 0 bits wrong in
every run, -40 C included. Each read's sensing window (from its SAE's rise through half supply
to 0.6 ns after it, or to Q's crossing if later) held 13 time points or more (tt and fs) and no
stretch without a time point longer than 95.3 ps (ss, pattern 4).

## Area

From the drawn layout (`make layout` then `make layout-area`: Magic loads build/layout/*.mag and
prints each top cell's bounding box; scripts/layout_area.tcl; commit 7b77115):

| cell | width (um) | height (um) | area (um2) |
|---|---|---|---|
| col_tile (16 bit cells, precharge, header, clamp) | 5.60 | 58.25 | 326.2 |
| replica_col | 5.60 | 58.75 | 329.0 |
| array (16 col_tile and the replica column) | 95.20 | 59.45 | 5,659.6 |

The periphery (decoder, ctrl, column muxes, sense amplifiers, sequencer, per_hdr, hdr_drv, iso)
is not drawn: the macro's area is not known yet.

![The column tile](img/col_tile.png)

![The array: 16 column tiles and the replica column](img/array.png)

## Not characterised yet

- Setup and hold of FAST, and RST_N's recovery and removal times; Q's output hold (the earliest
  change of Q after CLK).
- Standby current at ff, 1.98 V, -40 C: since the benches' second sleep-operating-point try
  (gmin stepping in steps of up to 10; docs/design-notes.md) the point is found there, and
  read access is 1.4225 ns (access bench, `signoff sim signoff/suksleep.toml access --corner ff
  --at temp=-40 --samples 0`, 2026-12-26, **extracted**); standby reads -0.0036 uA, below the
  bench's resolution.
- Standby currents of a few nA or less (tt up to 85 C, ff at 27 C) are within the standby
  bench's numerical error.
- The periphery's layout, and so the macro's area; the periphery's wire loads are estimates.
- Active current and wake currents at corners other than those above; setup and hold at tt and
  at the skewed corners (sf, fs).
- The hold operating point at -40 C still rests on the simulator's gmin (signoff/pending:
  hold_gmin), so the hold SNM figures at -40 C carry that caveat.
