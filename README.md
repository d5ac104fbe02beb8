# suksleep

suksleep is a 64-word by 4-bit six-transistor SRAM macro for SKY130 (16 rows by 16 columns,
4:1 column mux) that keeps an automotive microcontroller's calibration words. It runs from
1.62 to 1.98 V and keeps its data asleep from -40 to 125 C. Each column has its own virtual
supply behind a PMOS header and a diode-connected PMOS retention clamp; the periphery has a
header of its own. A replica column times sense enable and word-line reset. A small
SystemVerilog sequencer brings the headers back either at once (FAST = 1) or in stages (soft
wake), to cut inrush and supply bounce through the package.

Every block is a transistor-level xschem schematic on the kit's nfet_01v8 and pfet_01v8 with
junction areas and estimated wire loads; the sequencer is synthesised to the kit's standard
cells and simulated from their SPICE. The column tile and the replica column are drawn (Magic
Tcl in `layout/`, signed off alone by `signoff/tiles.toml`), and every macro bench runs on their
extracted netlists (capacitance); the periphery is not drawn, so its wire loads are still
estimates. Each figure below says whether it comes from the extracted tiles or the schematic.

## Block diagram

```
 always-on (VDD): wake_seq, hdr_drv, iso (Q = DO AND QEN, WL/CS/PCH_B clamps), clamps,
                  sleep_hold (VDDP, SBL[3:0], SBLB[3:0] held at 0 while ENP_B is high)
 SLEEP,FAST,RST_N,CLK -> wake_seq -- EN[3:0],ENP --> hdr_drv -- EN_B[3:0] --> 17 column headers
                           |-- READY --> ctrl                |-- ENP_B, ENPM_B --> per_hdr --> VDDP
                           '-- QEN ----> iso, ctrl (reset, sense-amp DO reset)
 gated periphery (VDDP, n-wells on VDDP): ctrl, row_decoder, colmux_wd x4 (mux and select gates
                  on VDD), sense_amp x4
 A,D,WE,CE,CLK -> ctrl (registers) -- RA[3:0],WLEN --> row_decoder -- WL[15:0] --> array
                  ctrl -- WLEN --> dummy decoder row -- RWL (far end) --> replica_col -- RBL --> ctrl
                  ctrl -- PCH_B, CS[3:0], RDEN, WEN, SAE, DI[3:0], RST_B
 array: col_tile x16 (16 bitcells, precharge, header, clamp on the column's VVDD) + replica_col
 BL,BLB -> colmux_wd x4 (read mux, write driver, sense-line precharge) -> sense_amp x4 -> iso -> Q
 VDD --[package R 2 ohm, L 2 nH, C 20 pF (Q = 5), in the benches]-- die VDD
```

## Results

"CI run" is `bash .ci/run` (pytest, then `signoff run` on signoff/suksleep.toml and
signoff/tiles.toml side by side) on a clean clone of commit a8bf518 with `../shared` beside it
and an empty HOME, 8 cores, nothing else running, 2026-12-27: 48.5 minutes (2,909 s; signoff's
spec group 2,820 s, its faults 74 s; the tt pattern-1 function run 17.4 minutes). suksleep ends
SIGNOFF OPEN (spec 92 of 93 items passed, the one miss being hold_gmin, which `signoff/pending`
lists; the lock, the 33 goals and the four planted faults passed) and tiles SIGNOFF PASS (DRC,
LVS, extraction, its rows and the planted layout fault). Scaled to a machine where the tt
pattern-1 run takes 20 minutes, the run takes about 56 minutes, within the budget of 60; each
bench's core-minutes are in docs/design-notes.md. Every figure in the table below is that run's
(the run on 90c5edf, before the last review's changes, gave the same). Two later runs of the
same code (documents only changed) scale to about 60.7 minutes (e4acdeb: 84.8 minutes, tt
pattern-1 27.96) and 54.9 (c45301d: 93.5 minutes, tt pattern-1 34.06), so the budget is not met
with margin and `signoff/pending` lists ci_budget. Only SIGNOFF PASS is signed off.

What each figure is simulated on:

- **extracted tiles**: the macro benches (function, access, standby, wake, power) run on the
  drawn column tiles and replica column as Magic extracts them (capacitance only); the rest of
  the macro (ctrl, row_decoder, colmux_wd, sense_amp, iso, hdr_drv, per_hdr, sleep_hold and the
  sequencer in kit cells) is on its schematic with estimated wire loads, so signoff labels
  these rows "schematic";
- **extracted tile**: the hold and hold_gmin benches' column tile, with a schematic bit cell for
  the butterfly;
- **schematic**: the cell, sense_amp, sa_offset, ctrl, row_decoder and hdr_drv benches;
- **model**: suksleep/model.py, from Vth-shift runs of the schematic cell at each corner;
  suksleep/aging.py, the same cell aged by the drifts of the mission profile.

Mismatch rows draw 200 fixed-seed samples a corner. Limits are the specification's.

| row | figure | limit | corner | source |
|---|---|---|---|---|
| function_tt, patterns 1, 2, 3 | 0 of 256 bits wrong each | 0 | tt | extracted tiles |
| function_tt and function_all, pattern 4 | 0 of 544 bits wrong at every corner | 0 | all five | extracted tiles |
| function_all, pattern 1 | 0 of 256 bits wrong at every corner | 0 | all five | extracted tiles |
| function_address, function_address_corners (project) | 0 | 0 | tt; ss, ff, sf, fs | extracted tiles |
| function_sense_points (project) | 13 (tt and fs) to 16 (ff) | >= 10 | all five | extracted tiles |
| function_sense_step_ps (project) | 83.5 (tt) to 95.3 ps (ss) | <= 120 ps | all five | extracted tiles |
| access_ns | 2.861 ns at -40 C, 2.757 ns at 125 C | <= 5 ns | ss, 1.62 V | extracted tiles |
| access_bl_diff (project) | 782.6 tt, 941.8 ss, 724.5 ff, 1,162.8 sf, 539.3 fs mV | >= 120 mV | every corner | extracted tiles |
| access_vvdd_wl (project) | -14.0 tt, -13.5 ss, -15.7 ff, -14.8 sf, -10.0 fs mV | <= 20 mV | every corner | extracted tiles |
| access_do_before_sae, access_errors (project) | 0; 0 | 0; 0 | every corner | extracted tiles |
| access_ff_cold (project) | 0 | 0 | ff, -40 C | extracted tiles |
| read SNM, mean - 5 sigma | 318.5 tt, 324.5 ss, 270.7 ff, 252.9 sf, 322.8 fs mV | >= 50 mV | all five | schematic |
| read SNM at its worst point, mean - 5 sigma (project) | 225.7 mV (mean 273.2, sigma 9.49) | >= 50 mV | sf, 1.62 V, 125 C | schematic |
| write margin, mean - 5 sigma | 644.8 tt, 510.2 ss, 753.6 ff, 644.8 sf, 428.7 fs mV | >= 150 mV | all five | schematic |
| hold SNM, mean - 5 sigma, 1.62 V, -40 / 125 C | 399.8 / 521.1 tt, 402.2 / 537.6 ss, 397.5 / 496.1 ff, 305.5 / 366.4 sf, 494.3 / 576.3 fs mV | >= 80 mV | all five | extracted tile |
| hold_qqb (project) | 0.99999 or more | >= 0.8 | tt, both ends | extracted tile |
| hold_gmin (project) | 0.027 mV at 125 C; 54.67 mV at -40 C, missed (listed) | <= 5 mV | tt, both ends | extracted tile |
| cell_leak (project) | 0.107 nA | <= 3 nA | ff, 1.98 V, 125 C | extracted tile |
| standby_ua | 0.1428 uA | <= 2 uA | ff, 1.98 V, 125 C | extracted tiles |
| wake_ratio_pct | 18.9 tt, 23.3 ss, 22.2 ff, 24.7 sf, 17.2 fs % | <= 40 % | every corner | extracted tiles |
| fast_wake_ready_ns (stretch) | 6.15 ns | <= 15 ns | ss | extracted tiles |
| wake_vddp_ready (project) | 2.05 tt, 2.85 ss, 1.85 ff, 2.6 sf, 2.6 fs ns | <= 9 ns | every corner | extracted tiles |
| hdr_vddp_up (project) | 1.63 tt, 2.06 ss, 1.43 ff, 1.94 sf, 2.08 fs ns | <= 9 ns | every corner | schematic |
| active_ua | 123.4 uA | <= 150 uA | tt | extracted tiles |
| header_droop_mv (reported) | 43.9 tt, 38.0 ss, 55.5 ff, 34.5 sf, 43.6 fs mV | none | every corner | extracted tiles |
| header-line edges (project): EN_B[1..3] closing; opening; EN_B[0], ENP_B, ENPM_B closing | 0.082 to 0.148 ns; 0.091 to 0.156 ns; 2.87 to 6.83, 1.45 to 3.80, 1.25 to 2.93 ns | <= 0.2; <= 0.2; >= 1, >= 1, 1 to 5 ns | every corner | schematic |
| sense_amp_least_input (project) | 0.5 tt, 6 ss, 0.5 ff, 2.5 sf, 0.5 fs mV | <= 10 mV | every corner | schematic |
| sa_offset_sigma (project); mean (reported) | 12.6 mV tt (0.67), 9.97 mV sf (0.44) | <= 20 mV | tt, sf | schematic |
| row_decoder_one_hot, ctrl_cs_one_hot, ctrl_registers, ctrl_write_column (project) | 0 each | 0 | every corner | schematic |
| cell_read_time (project) | 21.4 (ff) to 44.1 ps (fs) | <= 500 ps | every corner | schematic |
| model_rsnm_mean_* | 365.15 tt, 368.48 ss, 320.53 ff, 296.59 sf, 370.29 fs mV | >= 50 mV | one corner each | model |
| goals model_rsnm_error_*_mv | -0.54 tt, -0.49 ss, -0.51 ff, -0.47 sf, -0.62 fs mV | within +-10 mV | one corner each | model against schematic |
| model_rsnm_m5s (project) | 319.6 tt, 324.8 ss, 272.2 ff, 253.8 sf, 323.2 fs mV | >= 50 mV | all five | model |
| aged_rsnm_m5s (stretch); aged_toggled_rsnm_m5s (reported) | 238.5 mV; 289.3 mV | >= 20 mV; none | ss | model |
| goal aged_model_error_mv (project) | 300.63 against 301.00 mV: -0.37 mV | within +-10 mV | ss | model against schematic |
| aging_eol_rsnm_m5s (project); toggled (reported) | 167.30 / 158.39 mV; 237.73 / 238.56 mV | >= 50 mV; none | sf, -40 / 125 C | model |
| model_yield256 (reported) | 1 to the double's precision | none | all five | model |
| sequencer: failures, unknown outputs, setup / hold slack, violations | 0, 0, 3.86 / 0.219 ns, 0 | 0, 0, >= 0, 0 | RTL; flow slow and fast | seq_bench, seq_flow |
| planted faults | 4 of 4 caught (suksleep); 1 of 1 (tiles) | caught | as below | signoff faults |
| col_tile, replica_col: DRC, LVS, extraction; area | clean; 326.2 and 329 um2 | clean | layout | tiles |

What the rows hold:

- Patterns 1, 2 and 3 write a checkerboard, all ones and all zeros to all 64 words and read
  them back. Pattern 4 starts from the DC sleep point holding A[5:2] xor A[1:0] xor 1010 in word
  A, writes the one-hot words 0001, 0010, 0100 and 1000 over words 0, 5, 10 and 15 after a fast
  wake, reads all 64, reads and writes on SLEEP edges, and reads the one-hot words again after
  two sleeps; a second transient from the sleep point makes a soft wake and reads all. Every
  read after a mode change expects a word that a lost access cannot show. function_address (tt)
  and function_address_corners judge pattern 4's runs: aliased rows and columns, and data bits
  exchanged or reversed on the way in or out.
- function_sense_points and function_sense_step_ps: each read's sensing window runs from its
  own SAE's rise through VDD / 2 to 0.6 ns after it, or to Q's crossing if later; the first row
  counts its time points (fewest over the run), the second the longest stretch of it with no
  time point inside; patterns 1 and 4 at every corner, and 2 and 3 at tt (13 and 15 points,
  85.5 and 84.4 ps).
- access_bl_diff is the far bit-line pair's difference at SAE (the least of the reads of row
  15); access_vvdd_wl is die VDD less the far column's VVDD at the word line's rise, signed
  (negative: VVDD above die VDD); access_do_before_sae counts reads whose DO moved before SAE.
- The read SNM's worst point (rsnm_mean_sf_hot, rsnm_sigma_sf_hot and their goal) is sf at
  125 C, not the locked sf corner at -40 C. hold_qqb is the least abs(Q - QB) over VVDD_clamp in
  the hold operating point; hold_gmin is how far VVDD_clamp moves from gmin 1e-15 to 1e-14, on its
  own bench at tt with mismatch off (200 samples of it gave 51.06 to 55.83 mV cold).
- standby_ua, with A, D, WE and CE low, splits into array 0.1071, periphery 0.0004 and
  always-on 0.0353 uA. wake_ratio_pct is the soft wake's peak supply current through the
  package over the fast wake's.
  fast_wake_ready_ns runs from the fast wake's edge until every VVDD, RBL and bit line lies
  within 20 mV of VDD, and VDDP does before READY; wake_vddp_ready is VDDP's own time, and
  hdr_vddp_up the header driver bench's, from EN[1]'s rise to VDDP within 20 mV (1 pF of
  periphery, estimated); both are bounded by READY's half cycle less 1 ns.
- The model's agreement with the transistors is its nominal read-SNM mean against the cell
  bench's 200-sample mean at the same corner (goals model_rsnm_error_*_mv). The aged rows shift
  the pull-up on the 1 side by |Vth| +110 mV and the pull-down on the 0 side by +125 mV (static
  data); the toggled case shifts both halves; aged_model_error_mv compares the model's aged mean
  with 200 samples aged on their own draw. aging_eol_rsnm_m5s is the read SNM's mean - 5 sigma
  after the 15-year mission profile (docs/aging.md); model_yield256 the yield of the 256 array
  cells with read, write and hold combined at the specification's limits.
- Planted faults: per_hdr_gate_vss (periphery header left on) caught by standby_ua (861 uA);
  bitcell_pd_pg_swapped by model_rsnm_m5s; wake_seq_skip_t2 by seq_failures; di_reversed (DI
  reversed at the top) by function_address at tt (2 bits wrong; the run stops at the end of the
  stretch that read them); clamp_drain_no_contact by LVS in tiles.

Crossings of the ranges (outside CI, `make crossings`): 64 runs over eight crossings, fast and
hot at low supply (ff, 1.62 V, 125 C) included, every row met (docs/crossings.md, before the
hold_gmin bench and hdr_vddp_up; the header driver's runs at the crossings since gave
t_vddp_up_ns 1.305 to 2.065 ns). The DR-23 test (pattern 4 at tt with the sequencer slip
`qen = ready` applied to a copy, outside CI) reads word 5 on the SLEEP edge as 0000 and fails
(docs/design-notes.md).

## On a fresh machine

The project needs `signoff`, the project's sign-off tool (with ngspice, xschem, Yosys,
Icarus Verilog, Verilator, the OpenROAD flow in `$FLOW_HOME` and the SKY130 kit in
`$PDK_ROOT`, all on this kind of machine). **Only SIGNOFF PASS is signed off**; SIGNOFF OPEN
means every failure is on the pending list.

The main job, the typical-corner function bench (checkerboard: every word written and read
back, each printed):

    make main

The tests (what `.ci/run` calls after installing its packages): pytest on the Python
measurements, then, after printing `signoff/pending`, `signoff run` on every configuration in
`signoff/` at once (scripts/signoff_all.sh: the drawn ones on one core each beside the models
one, each log printed whole when its run ends):

    make test        # or: bash .ci/run

Outside CI, each block's shortest bench at the crossings of the ranges (the fet corner against
the other end of supply and temperature, and against the other extreme of res and cap), every
result, failures too, written to `docs/crossings.md`:

    make crossings   # JOBS=4 runs at once by default

Outside CI too: the model's figures at every corner (`make model-table`, docs/model.md) and the
datasheet's characterisation (`make datasheet`: setup and hold at the pins, currents over
temperature, the Monte Carlo and the plots; every run recorded in docs/char.md):

    make model-table
    make datasheet   # DS_OUT=build/ds, JOBS=3 runs at once by default

The model's aging mode over the mission profile (suksleep/mission_profile.toml, an assumed
automotive life of 15 years): every point of life at every corner, written to docs/aging.md and
docs/img/aging_rsnm.png (about 2 minutes on 6 cores):

    make aging       # AGING_OUT=build/aging, JOBS=3 runs at once by default

## Layout of the repository

- `cells/`: xschem schematics and symbols, one block a file, every one kept by hand. The
  array's cells are compared by LVS with the drawing; ctrl and row_decoder are hierarchical,
  built from the gate cells inv, inv_drv, nand2, nand3, nor2 (sizes set per instance, with the
  reason beside each) and the register dffr (docs/notes-schematics.md).
  `make netlist` writes `build/netlist/NAME.spice`.
- `layout/`: Magic Tcl, one script a cell: the bit cell, precharge, header, clamp, replica cell,
  the column tile, the replica column and the array. `make layout` draws them into
  `build/layout/` (`mk/layout.mk`); `signoff run signoff/tiles.toml` checks col_tile and
  replica_col (DRC, LVS, extraction, one bench each on the extracted netlist).
- `rtl/wake_seq.sv`, `tb/`, `flow/`: the sequencer, its self-checking bench (Icarus and
  Verilator, against a model) and its OpenROAD flow script; `scripts/synth_wake_seq.sh`
  builds its transistor netlist from the kit's cells (`make seq-netlist`, `mk/seq.mk`).
- `benches/`: plain ngspice decks (macro benches, `benches/blocks/` for single blocks,
  `benches/lib/` for the macro's stimulus, read-back, sensing window and guard, the cell
  bench's circuit and the hold benches' tile,
  `benches/char/` for the setup and hold bench outside CI), `benches/package.spice`.
- `suksleep/measure.py`: butterfly SNM and write margin from the cell and hold benches' sweeps.
- `suksleep/model.py`: the margin-and-yield model and its command bench (`model` in
  `signoff/parts/model.toml`): lobes linear in the six devices' Vth shifts, sensitivities from
  Vth-shift runs of the cell at the run's corner, sigmas from the kit's mismatch expression;
  read, write and hold margins, the 272-cell yield, the combined yield of the 256 array cells,
  the aged read SNM for static and toggled data; a mismatch sample measures only its cell aged
  by static data on its own draw (aged_rsnm_sample_mv). `make model-table` writes
  `docs/model.md`.
- `suksleep/aging.py`, `suksleep/aging_table.py`: the model's aging mode (the drift law over
  the mission profile `suksleep/mission_profile.toml`) and its command bench (`aging` in
  `signoff/parts/aging.toml`); `make aging` writes `docs/aging.md`.
- `signoff/`: the configuration (`suksleep.toml`, its parts, the locked limits' copy) and
  `pending`.
- `tests/`: pytest tests, `tests/cases/` (inputs written here), `tests/faults/` (planted faults).
- `docs/`: the datasheet (`docs/datasheet.md`, its plots in `docs/img/` written by
  `scripts/plot_*.py` from the runs it names), the characterisation runs outside CI
  (`docs/char.md`, `make datasheet`, `mk/datasheet.mk`, `char/char.toml`), the model's table
  (`docs/model.md`), the macro benches' stimuli and figures (`docs/benches.md`), design notes
  (failures, causes, fixes, bench costs); `doc/design_review.rst`: every case of the design
  reviews in one table, with its severity, fix and test.
