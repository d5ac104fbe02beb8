# Characterisation for the datasheet: the runs and their results

The runs behind docs/datasheet.md that CI does not make, failures too. They are make targets
(mk/datasheet.mk), outside CI; every run leaves a log in `DS_OUT` (default build/ds, never
committed) holding its exact command, its date (UTC), the commit it ran on, what `signoff sim`
printed and its exit status. The tables at the end are written from those logs by
`scripts/ds_report.py` (`make datasheet-report`); the runs recorded here were made with
`DS_OUT=/tmp/ds` and at most three simulations at once. `make datasheet-plots` draws
docs/img/*.png from the same folder (scripts/plot_currents.py, plot_cell.py, plot_datasheet.py).

| target | what it runs | netlist |
|---|---|---|
| `make char` | `signoff sim char/char.toml pins --corner C` at ss_m40, ff_125, ss_125, ff_m40: setup and hold of A, D, WE, CE and SLEEP (benches/char/pins.spice) | schematic periphery, the drawn replica column extracted (capacitance) |
| `make datasheet-runs` | scripts/ds_runs.sh: `signoff sim signoff/suksleep.toml power\|standby\|access --corner C --at temp=T --samples 0` | extracted column tiles and replica column, the rest schematic |
| `make datasheet-mc` | `signoff sim signoff/suksleep.toml cell --corner tt --samples 200 -j 1`, the same with `--samples 0`, and with `--corner ss,ff,sf,fs --samples 200` | schematic bit cell |
| `make datasheet-hold-mc` | `signoff sim signoff/suksleep.toml hold --corner C --samples 200 -j 1`, one run a corner (its rows' own `at`: 1.62 V, -40 and 125 C) | extracted column tile, schematic bit cell for the butterfly |
| `make datasheet-wake` | scripts/wake_wave.sh: the wake bench at tt, rerun from its own deck with `wrdata` of the package current | extracted tiles |
| `make layout-area` | scripts/layout_area.tcl: Magic prints the bounding boxes of build/layout/col_tile, replica_col and array | drawn layout |
| `make pins-path` | the instances that each input pin's net reaches in build/netlist/suksleep.spice, ctrl.spice and wake_seq.spice | schematic netlists |

char/char.toml is of kind models like signoff/suksleep.toml and includes the same parts
(signoff/parts/*.toml: the blocks, their benches and the project's rows), but not the locked
limits: its corners are its own (tt; ss at 1.62 V and ff at 1.98 V, each at -40 and 125 C, with
res and cap as the locked ss and ff corners), and its four rows on the pins bench are reported
(stretch), not judged. It sits outside signoff/, so CI does not run it.

## Where the input pins go

`make pins-path` on commit 7b77115:

```
CLK reaches in the top: xwake xctrl; in ctrl: XMP4(sky130_fd_pr__pfet_01v8) XMN4(sky130_fd_pr__nfet_01v8); in wake_seq: x14(sky130_fd_sc_hd__dfrtp_1) x15(sky130_fd_sc_hd__dfrtp_1) x16(sky130_fd_sc_hd__dfrtp_1) x17(sky130_fd_sc_hd__dfrtn_1)
CE reaches in the top: xctrl; in ctrl: XMP6_0(sky130_fd_pr__pfet_01v8) XMN6_0(sky130_fd_pr__nfet_01v8); in wake_seq:
WE reaches in the top: xctrl; in ctrl: xr1(dffr); in wake_seq:
A[0] reaches in the top: xctrl; in ctrl: xr2(dffr); in wake_seq:
A[1] reaches in the top: xctrl; in ctrl: xr3(dffr); in wake_seq:
A[2] reaches in the top: xctrl; in ctrl: xr4(dffr); in wake_seq:
A[3] reaches in the top: xctrl; in ctrl: xr5(dffr); in wake_seq:
A[4] reaches in the top: xctrl; in ctrl: xr6(dffr); in wake_seq:
A[5] reaches in the top: xctrl; in ctrl: xr7(dffr); in wake_seq:
D[0] reaches in the top: xctrl; in ctrl: xr8(dffr); in wake_seq:
D[1] reaches in the top: xctrl; in ctrl: xr9(dffr); in wake_seq:
D[2] reaches in the top: xctrl; in ctrl: xr10(dffr); in wake_seq:
D[3] reaches in the top: xctrl; in ctrl: xr11(dffr); in wake_seq:
SLEEP reaches in the top: xwake; in ctrl:; in wake_seq: x9(sky130_fd_sc_hd__mux2_1) x11(sky130_fd_sc_hd__a221oi_1) x13(sky130_fd_sc_hd__o21bai_1)
FAST reaches in the top: xwake; in ctrl:; in wake_seq: x7(sky130_fd_sc_hd__nor2b_1) x10(sky130_fd_sc_hd__nand2b_1)
RST_N reaches in the top: xwake; in ctrl:; in wake_seq: x14(sky130_fd_sc_hd__dfrtp_1) x15(sky130_fd_sc_hd__dfrtp_1) x16(sky130_fd_sc_hd__dfrtp_1) x17(sky130_fd_sc_hd__dfrtn_1)
```

So A, D and WE reach nothing but a register's D input (dffr) in ctrl; CE reaches nothing but
the NAND of CE and READY, whose output goes through one inverter into the GO register; SLEEP
reaches nothing but the sequencer's next-state gates in front of its three state flops; CLK
reaches ctrl's clock buffer (two inverters, clki, into the 12 registers) and the sequencer's
four flops. No pin passes through any other block, and the top has no wire load on them.

## The setup and hold bench (benches/char/pins.spice)

The cheapest bench that keeps every path from the pins to the registers and every load of
ctrl as in the macro: the macro without its 16 column tiles. It holds the sequencer, hdr_drv,
per_hdr (so VDDP comes through the real periphery header), ctrl, the row decoder, the drawn
replica column (extracted; RBL ends WLEN through TRIP as in the macro), the four colmux_wd and
sense amplifiers, iso and sleep_hold, with the top's wire loads; each column tile is replaced
by its loads (its precharge cell and 20 fF on each bit line, its two pass gates on every word
line, its header gates on EN_B). Supply through the package, every input through 50 ohm with
100 ps edges, Q and READY into 10 fF, clock 50 MHz: as the macro benches. A whole-macro deck
would spend most of its time in the 16 tiles, which no input path reaches.

One trial is one transient of 19 clock edges from reset (asleep): a fast wake whose SLEEP edge
is SLEEP's setup test, then for each of A, D, WE and CE a setup test of a rising and of a
falling input (E3, E5) and a hold test of each (E7, E9), then SLEEP's entry setup test (E11),
its hold test asleep (E14) and awake (E17); settle edges between the tests put each register
back to the value its next test starts from. Each input and test has its own offset, so one
trial tries all 52 at once. A register's capture is right when its Q stands on the right side
of VDDP / 2 both at CLKD's rise after the edge (the time ctrl uses it: CLKD opens WLEN) and
1 ns before the next edge; SLEEP's is judged on READY, 19 ns after the edge (READY moves on the
falling edge and shows the state taken). Offsets run from the input's 50% to CLK's 50%, both at
their sources. For each of the 52 brackets: a trial at both ends of [-1, 1.56] ns (all must be
right at 1.56 ns and wrong at -1 ns, or the run fails), then 8 bisection steps, a fixed count
(2.56 ns / 256 = 10 ps); the figure is the upper end, the least offset found right. A trial
that stops short of its end, or any ngspice error, fails the run.

### The waveform, read before trusting the figures

One trial of the pins bench at tt (1.8 V, 27 C) with every offset at 0.28 ns, from a copy of
the tt run's own run.sp (`signoff sim char/char.toml pins --corner tt`, 2026-12-25, the deck as committed in 7abb003)
with the loop started at its last step and a `wrdata` of the path's nodes; times of the 50%
crossings (ns):

| edge | CLK | clki (ctrl) | input | register Q | CLKD | WLEN | what it shows |
|---|---|---|---|---|---|---|---|
| E3, setup, rising | 80.000 | 80.103 | A0 79.720, CE 79.720 | a0 rises 80.376, go 80.429 | 80.577 | rises 80.744, falls 81.539 (RBL fell 81.176) | both captured before CLKD; a write pulse ended by the replica |
| E5, setup, falling | 120.000 | 120.103 | 119.720 | a0 falls 120.394, go 120.429 | 120.581 | none (CE = 0) | |
| E7, hold, rising | 160.000 | 160.102 | 160.280 | a0, go stay 0 | 160.549 | none | the old value kept |
| E9, hold, falling | 200.000 | 200.100 | 200.280 | a0, go stay 1 | 200.554 | rises 200.709, falls 201.501 | the old value kept, and its write pulse |

SLEEP: falls at 39.720 (E1 - 0.28), READY rises at 50.338 (the falling edge after E1, fast
wake; VDDP 1.797 V at 45 ns, -0.004 V at 30 ns); rises at 239.720, READY falls at 250.274
(entry); falls at 300.280 (E14 + 0.28), READY stays low to 320 ns (asleep kept); rises at
360.280, READY stays high to 380 ns (awake kept). The events come in the order the bench
assumes, and every judgement above agrees with the waveform.

The pins runs at ff_125, ss_125 and ff_m40 started with HEAD at 7abb003 and the deck's SLEEP
figures renamed in the work tree (committed as 8af741f; the names only: wake, entry, stay
asleep, stay awake in place of rise and fall); their logs name 7abb003. The ss_m40 run was
made twice, before and after the renaming, with the same figures.

<!-- generated by scripts/ds_report.py -->
Written by scripts/ds_report.py from the logs of the runs below; do not edit by hand.

### Runs

| run | command | date | commit | exit |
|---|---|---|---|---|
| access.ff.-40 | `signoff sim signoff/suksleep.toml access --corner ff --at temp=-40 --samples 0 --out /tmp/ds/run.access.ff.-40` | 2026-12-25T23:31Z | 7abb003 | 1 |
| access.ss.27 | `signoff sim signoff/suksleep.toml access --corner ss --at temp=27 --samples 0 --out /tmp/ds/run.access.ss.27` | 2026-12-25T23:30Z | 7abb003 | 0 |
| access.tt.-40 | `signoff sim signoff/suksleep.toml access --corner tt --at temp=-40 --samples 0 --out /tmp/ds/run.access.tt.-40` | 2026-12-25T23:26Z | 7abb003 | 0 |
| access.tt.125 | `signoff sim signoff/suksleep.toml access --corner tt --at temp=125 --samples 0 --out /tmp/ds/run.access.tt.125` | 2026-12-25T23:27Z | 7abb003 | 0 |
| cell.ss_ff_sf_fs.mc200 | `signoff sim signoff/suksleep.toml cell --corner ss,ff,sf,fs --samples 200 -j 1 --out /tmp/ds/run.cell.ss_ff_sf_fs.mc200` | 2026-12-25T23:52Z | 8af741f | 0 |
| cell.tt.mc0 | `signoff sim signoff/suksleep.toml cell --corner tt --samples 0 -j 1 --out /tmp/ds/run.cell.tt.mc0` | 2026-12-25T23:52Z | 8af741f | 0 |
| cell.tt.mc200 | `signoff sim signoff/suksleep.toml cell --corner tt --samples 200 -j 1 --out /tmp/ds/run.cell.tt.mc200` | 2026-12-25T23:48Z | 8af741f | 0 |
| hold.ff.mc200 | `signoff sim signoff/suksleep.toml hold --corner ff --samples 200 -j 1 --out /tmp/ds/run.hold.ff.mc200` | 2026-12-26T00:16Z | 646d736 | 1 |
| hold.fs.mc200 | `signoff sim signoff/suksleep.toml hold --corner fs --samples 200 -j 1 --out /tmp/ds/run.hold.fs.mc200` | 2026-12-26T00:22Z | fa863cf | 1 |
| hold.sf.mc200 | `signoff sim signoff/suksleep.toml hold --corner sf --samples 200 -j 1 --out /tmp/ds/run.hold.sf.mc200` | 2026-12-26T00:22Z | fa863cf | 1 |
| hold.ss.mc200 | `signoff sim signoff/suksleep.toml hold --corner ss --samples 200 -j 1 --out /tmp/ds/run.hold.ss.mc200` | 2026-12-26T00:10Z | 4ea461b | 1 |
| hold.tt.mc200 | `signoff sim signoff/suksleep.toml hold --corner tt --samples 200 -j 1 --out /tmp/ds/run.hold.tt.mc200` | 2026-12-26T00:10Z | 4ea461b | 1 |
| pins.ff_125 | `signoff sim char/char.toml pins --corner ff_125 --out /tmp/ds/run.pins.ff_125` | 2026-12-25T23:34Z | 7abb003 | 0 |
| pins.ff_m40 | `signoff sim char/char.toml pins --corner ff_m40 --out /tmp/ds/run.pins.ff_m40` | 2026-12-25T23:38Z | 7abb003 | 0 |
| pins.ss_125 | `signoff sim char/char.toml pins --corner ss_125 --out /tmp/ds/run.pins.ss_125` | 2026-12-25T23:34Z | 7abb003 | 0 |
| pins.ss_m40 | `signoff sim char/char.toml pins --corner ss_m40 --out /tmp/ds/run.pins.ss_m40` | 2026-12-25T23:48Z | 8af741f | 0 |
| power.tt.-40 | `signoff sim signoff/suksleep.toml power --corner tt --at temp=-40 --samples 0 --out /tmp/ds/run.power.tt.-40` | 2026-12-25T22:59Z | 7b77115 | 0 |
| power.tt.125 | `signoff sim signoff/suksleep.toml power --corner tt --at temp=125 --samples 0 --out /tmp/ds/run.power.tt.125` | 2026-12-25T23:11Z | 7b77115 | 0 |
| power.tt.27 | `signoff sim signoff/suksleep.toml power --corner tt --at temp=27 --samples 0 --out /tmp/ds/run.power.tt.27` | 2026-12-25T23:06Z | 7b77115 | 0 |
| power.tt.85 | `signoff sim signoff/suksleep.toml power --corner tt --at temp=85 --samples 0 --out /tmp/ds/run.power.tt.85` | 2026-12-25T23:06Z | 7b77115 | 0 |
| standby.ff.-40 | `signoff sim signoff/suksleep.toml standby --corner ff --at temp=-40 --samples 0 --out /tmp/ds/run.standby.ff.-40` | 2026-12-25T23:18Z | 7b77115 | 1 |
| standby.ff.125 | `signoff sim signoff/suksleep.toml standby --corner ff --at temp=125 --samples 0 --out /tmp/ds/run.standby.ff.125` | 2026-12-25T23:25Z | 7abb003 | 0 |
| standby.ff.27 | `signoff sim signoff/suksleep.toml standby --corner ff --at temp=27 --samples 0 --out /tmp/ds/run.standby.ff.27` | 2026-12-25T23:20Z | 7b77115 | 0 |
| standby.ff.85 | `signoff sim signoff/suksleep.toml standby --corner ff --at temp=85 --samples 0 --out /tmp/ds/run.standby.ff.85` | 2026-12-25T23:23Z | 7b77115 | 0 |
| standby.tt.-40 | `signoff sim signoff/suksleep.toml standby --corner tt --at temp=-40 --samples 0 --out /tmp/ds/run.standby.tt.-40` | 2026-12-25T22:59Z | 7b77115 | 0 |
| standby.tt.125 | `signoff sim signoff/suksleep.toml standby --corner tt --at temp=125 --samples 0 --out /tmp/ds/run.standby.tt.125` | 2026-12-25T23:18Z | 7b77115 | 0 |
| standby.tt.27 | `signoff sim signoff/suksleep.toml standby --corner tt --at temp=27 --samples 0 --out /tmp/ds/run.standby.tt.27` | 2026-12-25T23:11Z | 7b77115 | 0 |
| standby.tt.85 | `signoff sim signoff/suksleep.toml standby --corner tt --at temp=85 --samples 0 --out /tmp/ds/run.standby.tt.85` | 2026-12-25T23:14Z | 7b77115 | 0 |
| wake.tt.27 | `signoff sim signoff/suksleep.toml wake --corner tt --samples 0 --out /tmp/ds/run.wake.tt.27` | 2026-12-26T00:05Z | 4ea461b | 0 |

### Setup and hold

Setup and hold (ps; positive setup: before CLK's rise, positive hold: after it), from benches/char/pins.spice, schematic periphery with the drawn replica column extracted; bisected to 10 ps, the figure is the least offset found right:

| figure | ff_125 | ff_m40 | ss_125 | ss_m40 |
|---|---|---|---|---|
| setup_ps | 40 | 50 | 90 | 170 |
| hold_ps | 90 | 80 | 150 | 160 |
| setup_a_ps | -40 | -50 | -70 | -110 |
| hold_a_ps | 90 | 80 | 150 | 160 |
| setup_d_ps | -40 | -50 | -70 | -110 |
| hold_d_ps | 90 | 80 | 150 | 160 |
| setup_we_ps | -40 | -50 | -70 | -110 |
| hold_we_ps | 90 | 80 | 150 | 160 |
| setup_ce_ps | 40 | 50 | 90 | 170 |
| hold_ce_ps | 20 | 30 | 20 | 20 |
| sleep_setup_ps | 200 | 210 | 410 | 490 |
| sleep_hold_ps | -80 | -70 | -190 | -180 |
| sleep_setup_wake_ps | 200 | 210 | 410 | 490 |
| sleep_setup_entry_ps | 90 | 80 | 200 | 190 |
| sleep_hold_asleep_ps | -190 | -190 | -370 | -480 |
| sleep_hold_awake_ps | -80 | -70 | -190 | -180 |
| setup_a0_ps | -40 | -50 | -70 | -110 |
| hold_a0_ps | 90 | 80 | 150 | 160 |
| setup_a1_ps | -40 | -50 | -70 | -110 |
| hold_a1_ps | 90 | 80 | 150 | 160 |
| setup_a2_ps | -40 | -50 | -70 | -110 |
| hold_a2_ps | 90 | 80 | 150 | 160 |
| setup_a3_ps | -40 | -50 | -70 | -110 |
| hold_a3_ps | 90 | 80 | 150 | 160 |
| setup_a4_ps | -40 | -50 | -70 | -110 |
| hold_a4_ps | 90 | 80 | 150 | 160 |
| setup_a5_ps | -40 | -50 | -70 | -110 |
| hold_a5_ps | 90 | 80 | 150 | 160 |
| setup_d0_ps | -40 | -50 | -70 | -110 |
| hold_d0_ps | 90 | 80 | 150 | 160 |
| setup_d1_ps | -40 | -50 | -70 | -110 |
| hold_d1_ps | 90 | 80 | 150 | 160 |
| setup_d2_ps | -40 | -50 | -70 | -110 |
| hold_d2_ps | 90 | 80 | 150 | 160 |
| setup_d3_ps | -40 | -50 | -70 | -110 |
| hold_d3_ps | 90 | 80 | 150 | 160 |
| trials | 10 | 10 | 10 | 10 |
| brackets_bad | 0 | 0 | 0 | 0 |

### Read access over temperature

Read access (access bench, far row and column; clock 50% to the last Q bit's 50%), extracted tiles:

| corner | temp (C) | t_access (ns) | far BL difference at SAE (mV) | words wrong | DO before SAE |
|---|---|---|---|---|---|
| ff | -40 | failed | failed | failed | failed |
| ss | 27 | 2.783 | 754.6 | 0 | 0 |
| tt | -40 | 1.925 | 1028 | 0 | 0 |
| tt | 125 | 2.002 | 664.8 | 0 | 0 |

### Currents over temperature

Active current (power bench: reads and writes alternating at 50 MHz, through the package), tt, 1.8 V; extracted tiles:

| temp (C) | -40 | 27 | 85 | 125 |
|---|---|---|---|---|
| i_supply (uA) | 118.8 | 121.8 | 124.9 | 130 |
| header droop (mV) | 42.74 | 44.02 | 44.7 | 46.03 |

Standby current (standby bench: asleep, headers open, from the DC sleep point), extracted tiles; total and its split (uA):

| corner | figure | -40 C | 27 C | 85 C | 125 C |
|---|---|---|---|---|---|
| tt, 1.8 V | i_standby_ua | 0.0001962 | 0.002708 | 0.00398 | 0.0414 |
| tt, 1.8 V | i_array_ua | -0.0001536 | 7.68e-05 | 0.003298 | 0.02794 |
| tt, 1.8 V | i_peri_ua | -1.129e-05 | 2.822e-05 | 0.0001044 | 0.0002699 |
| tt, 1.8 V | i_aon_ua | 0.0003612 | 0.002603 | 0.0005774 | 0.01318 |
| tt, 1.8 V | vvdd_clamp_v | 1.415 | 1.507 | 1.557 | 1.565 |
| ff, 1.98 V | i_standby_ua | failed | -0.00136 | 0.03305 | 0.1435 |
| ff, 1.98 V | i_array_ua | failed | 0.000271 | 0.0148 | 0.1071 |
| ff, 1.98 V | i_peri_ua | failed | 3.022e-05 | 3.749e-05 | 0.0003971 |
| ff, 1.98 V | i_aon_ua | failed | -0.001661 | 0.01821 | 0.03599 |
| ff, 1.98 V | vvdd_clamp_v | failed | 1.669 | 1.675 | 1.671 |

### Wake at tt

Wake bench at tt, 1.8 V, 27 C, extracted tiles (scripts/wake_wave.sh, which then reran its run.sp with wrdata for docs/img/wake_tt.png): fast-wake peak 4.392 mA, soft-wake peak 1.026 mA, soft / fast 23.36 %, fast wake to read-ready 3.75 ns.

### Margins over mismatch

Mean, sigma and mean - 5 sigma (mV) of each run's fixed-seed mismatch samples:

| figure | corner | temp (C) | samples | mean | sigma | mean - 5 sigma |
|---|---|---|---|---|---|---|
| read SNM | tt |  | 200 | 365.7 | 9.44 | 318.5 |
| read SNM | ss |  | 200 | 369.0 | 8.90 | 324.5 |
| read SNM | ff |  | 200 | 321.0 | 10.08 | 270.7 |
| read SNM | sf |  | 200 | 297.1 | 8.84 | 252.9 |
| read SNM | fs |  | 200 | 370.9 | 9.62 | 322.8 |
| write margin | tt |  | 200 | 746.8 | 20.40 | 644.8 |
| write margin | ss |  | 200 | 610.4 | 20.04 | 510.2 |
| write margin | ff |  | 200 | 854.5 | 20.18 | 753.6 |
| write margin | sf |  | 200 | 744.6 | 19.97 | 644.8 |
| write margin | fs |  | 200 | 532.4 | 20.72 | 428.7 |
| hold SNM (1.62 V) | tt | -40 | 200 | 443.5 | 8.74 | 399.8 |
| hold SNM (1.62 V) | tt | 125 | 200 | 561.0 | 7.98 | 521.1 |
| hold SNM (1.62 V) | ss | -40 | 200 | 445.0 | 8.56 | 402.2 |
| hold SNM (1.62 V) | ss | 125 | 200 | 581.8 | 8.85 | 537.6 |
| hold SNM (1.62 V) | ff | -40 | 200 | 441.4 | 8.79 | 397.5 |
| hold SNM (1.62 V) | ff | 125 | 200 | 535.4 | 7.87 | 496.1 |
| hold SNM (1.62 V) | sf | -40 | 200 | 347.6 | 8.41 | 305.5 |
| hold SNM (1.62 V) | sf | 125 | 200 | 413.7 | 9.47 | 366.4 |
| hold SNM (1.62 V) | fs | -40 | 200 | 547.9 | 10.71 | 494.3 |
| hold SNM (1.62 V) | fs | 125 | 200 | 606.5 | 6.04 | 576.3 |

### Cell bench, nominal figures of each run

- cell.ss_ff_sf_fs.mc200: `cell ss: i_read_ua=73.055, t_bl120_ps=32.852, rsnm_mv=375.93, rsnm_points=650, wm_bl_mv=621.95, wm_blb_mv=621.95, wm_mv=621.95, wm_points=1622`
- cell.ss_ff_sf_fs.mc200: `cell ff: i_read_ua=112.33, t_bl120_ps=21.367, rsnm_mv=329.07, rsnm_points=794, wm_bl_mv=864.53, wm_blb_mv=864.53, wm_mv=864.53, wm_points=1982`
- cell.ss_ff_sf_fs.mc200: `cell sf: i_read_ua=97.465, t_bl120_ps=24.624, rsnm_mv=303.8, rsnm_points=650, wm_bl_mv=755.31, wm_blb_mv=755.31, wm_mv=755.31, wm_points=1622`
- cell.ss_ff_sf_fs.mc200: `cell fs: i_read_ua=54.377, t_bl120_ps=44.136, rsnm_mv=378.72, rsnm_points=650, wm_bl_mv=542.95, wm_blb_mv=542.95, wm_mv=542.95, wm_points=1622`
- cell.tt.mc0: `cell tt: i_read_ua=95.766, t_bl120_ps=25.061, rsnm_mv=373.26, rsnm_points=722, wm_bl_mv=758, wm_blb_mv=758, wm_mv=758, wm_points=1802`
- cell.tt.mc200: `cell tt: i_read_ua=95.766, t_bl120_ps=25.061, rsnm_mv=373.26, rsnm_points=722, wm_bl_mv=758, wm_blb_mv=758, wm_mv=758, wm_points=1802`

### Runs that failed

- hold.ff.mc200 ran, and missed a row: row hold_gmin, missed on the schematic: 51.27333 mV (at most 5) at ff temp=-40 vdd=1.62 sample 148; 400 values from 0.0014388 to 51.273, 200 outside
- hold.fs.mc200 ran, and missed a row: row hold_gmin, missed on the schematic: 152.6432 mV (at most 5) at fs temp=-40 vdd=1.62 sample 64; 400 values from 1.6432e-06 to 152.64, 200 outside
- hold.sf.mc200 ran, and missed a row: row hold_gmin, missed on the schematic: 36.806 mV (at most 5) at sf temp=-40 vdd=1.62 sample 136; 400 values from 0.0062258 to 36.806, 200 outside
- hold.ss.mc200 ran, and missed a row: row hold_gmin, missed on the schematic: 57.74298 mV (at most 5) at ss temp=-40 vdd=1.62 sample 148; 400 values from 0.059074 to 57.743, 200 outside
- hold.tt.mc200 ran, and missed a row: row hold_gmin, missed on the schematic: 55.83889 mV (at most 5) at tt temp=-40 vdd=1.62 sample 148; 400 values from 0.017929 to 55.839, 200 outside
2 of 29 runs failed to run or printed no figure:
- access.ff.-40: exit 1; last lines: row access_do_before_sae, not measured: 1 of 1 runs gave no value: at ff temp=-40.0, ngspice: Error: Transient op failed, timestep too small, Error: The operating point could not be simulated successfully. and 2 more; see /tmp/ds/run.access.ff.-40/spec/access/ff_temp_-40.0/run.log / row access_errors, not measured: 1 of 1 runs gave no value: at ff temp=-40.0, ngspice: Error: Transient op failed, timestep too small, Error: The operating point could not be simulated successfully. and 2 more; see /tmp/ds/run.access.ff.-40/spec/access/ff_temp_-40.0/run.log / Not a sign-off. Schematic of hdr_drv, per_hdr, iso, row_decoder, colmux_wd and 17 more; runs in /tmp/ds/run.access.ff.-40/spec / exit 1
- standby.ff.-40: exit 1; last lines: standby ff temp=-40.0: ngspice: exit code 1; see /tmp/ds/run.standby.ff.-40/spec/standby/ff_temp_-40.0/run.log / row standby_ua, not measured: 1 of 1 runs gave no value: at ff temp=-40.0, ngspice: exit code 1; see /tmp/ds/run.standby.ff.-40/spec/standby/ff_temp_-40.0/run.log / Not a sign-off. Schematic of header, clamp, per_hdr, hdr_drv, iso and 19 more; runs in /tmp/ds/run.standby.ff.-40/spec / exit 1
<!-- end of generated text -->

## Not run

- Setup and hold at tt and at the skewed corners (sf, fs): the tt run of the pins bench was
  stopped after its two end trials (52 of 52 right at 1.56 ns, 0 of 52 at -1 ns) to free a core
  for the four corners above; it gave no figure. Setup and hold of FAST, recovery and removal
  of RST_N, and Q's output hold: no bench yet.
- Active current at corners other than tt; wake currents at corners other than tt (CI has the
  ratio at every corner).
- Read access and standby at ff, 1.98 V, -40 C ran and failed (below).

## Failures

- pins bench, first trial at tt: `sum()` is no function of ngspice's control language
  (`Error: no such function as sum`), and any ngspice error voids a run. Fix: counts as
  `mean(v) * length`. No figure was taken from that run.
- pins bench, second trial at tt: `let okv[48] = xs > vh / 2` is an output redirection in
  ngspice's control language (it wrote a file `vh` in the run folder and set okv[48] to the
  voltage), so SLEEP's four tests were judged on a voltage, not on 0 or 1: the count of right
  tests printed 49.8 of 52. Fix: each judgement as `if xs gt vh / 2`. No figure was taken
  from that run. After the fix, the ends at tt were right: 52 of 52 at 1.56 ns, 0 of 52 at
  -1 ns.
- standby bench at ff, 1.98 V, -40 C (`signoff sim signoff/suksleep.toml standby --corner ff
  --at temp=-40 --samples 0`, 2026-12-25, 7b77115, extracted): no figure; the bench quit with
  "standby: no sleep operating point was found". Try 1 (dynamic gmin stepping failed, true gmin
  stepping completed) gave a crowbarring mid-level point, refused by benches/lib/sleep_op.ngs:
  die VDD 0.754 V, VVDD 0.750 V, the stored 1 at 0.118 V; the transient from it then stopped
  ("Too many iterations without convergence"). Try 2 (source stepping failed, ngspice's
  transient operating point) gave VDD 1.98 V, VVDD 1.319 V, but the cells flipped (stored 1 at
  0 V, stored 0 at 1.319 V), refused too. The same bench finds the point at ff 27, 85 and 125 C
  and at tt from -40 to 125 C (try 1 each). Cause not found here: the locked corners hold
  -40 C only at 1.62 V (ss, sf) and the crossings only at ff 1.62 V and fs 1.98 V, so the fast
  corner at 1.98 V and -40 C is a point no run had reached. The benches' operating-point method
  (benches/*.spice, benches/lib/sleep_op.ngs) is not this characterisation's to change: listed
  as not characterised, and handed on. Mended since (docs/design-notes.md: no sleep operating
  point at ff, 1.98 V, -40 C): the benches now try gmin stepping in steps of up to 10 before
  source stepping, and find the point there.
- access bench at ff, 1.98 V, -40 C (`signoff sim signoff/suksleep.toml access --corner ff
  --at temp=-40 --samples 0`, 2026-12-25, 7b77115, extracted): no figure, "access: no sleep
  operating point was found", the same failure as the standby bench there. Try 1 gave the same
  refused mid-level point (VDD 0.754 V, VVDD 0.750 V, stored 1 at 0.118 V); in try 2 source
  stepping failed and ngspice's transient operating point failed ("timestep too small"). So
  clock-to-Q at ff, 1.98 V, -40 C is not characterised; the pins bench, which starts from the
  sequencer's reset without the array, is not affected.
- hold bench, 200 samples at every corner (`make datasheet-hold-mc`, 2026-12-26): every run
  exits 1 because the project row hold_gmin (VVDD_clamp moved by a tenfold gmin, at most 5 mV)
  is missed at -40 C, as in CI and listed in signoff/pending; the hold SNM figures are taken all
  the same. The worst shift at -40 C: tt 55.8 mV, ss 57.7 mV, ff 51.3 mV, sf 36.8 mV, fs
  152.6 mV (sample 64); at 125 C at most 0.15 mV (ss). README.md's Results row names the tt figures
  only.
