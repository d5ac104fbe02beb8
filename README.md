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
signoff/tiles.toml) on a clean clone of commit 797ac5d with `../shared` beside it and an empty
HOME, 8 cores, nothing else running, 2026-12-27: 73.8 minutes (4,426 s; signoff's spec group
4,293 s, the tt pattern-1 function run 27.1 minutes). suksleep ends SIGNOFF OPEN (spec 83 of 84
items passed, the one miss being hold_gmin, which `signoff/pending` lists; the lock, the 23 goals
and the three planted faults of this configuration passed) and tiles SIGNOFF PASS (DRC, LVS,
extraction, its rows and the planted layout fault). Every figure in the table below is that
run's; each one that the run before it (ce9f004, 64.0 minutes) also made is the same, except
aged_rsnm_m5s, which now takes static data. The macro benches ran slower on this machine that day
(the function runs 326 core-minutes against 272 for the same decks). The run is over the budget,
45 minutes on a machine where the tt pattern-1 run takes about 20 minutes (about 61 minutes
here): `signoff/pending`, ci_budget, and docs/design-notes.md, which gives each bench's
core-minutes. Only SIGNOFF PASS is signed off.

What each figure is simulated on:

- **extracted tiles**: the macro benches (function, access, standby, wake, power) run on the
  drawn column tiles and replica column as Magic extracts them (capacitance only); the rest of
  the macro (ctrl, row_decoder, colmux_wd, sense_amp, iso, hdr_drv, per_hdr, sleep_hold and the
  sequencer in kit cells) is on its schematic with estimated wire loads, so signoff labels
  these rows "schematic";
- **extracted tile**: the hold bench's column tile, with a schematic bit cell for the butterfly;
- **schematic**: the cell, sense_amp, sa_offset, ctrl, row_decoder and hdr_drv benches;
- **model**: suksleep/model.py, from Vth-shift runs of the schematic cell at each corner;
  suksleep/aging.py, the same cell aged by the drifts of the mission profile.

Mismatch rows draw 200 fixed-seed samples a corner. Limits are the specification's.

| row | figure | limit | corner | source |
|---|---|---|---|---|
| function_tt, patterns 1, 2, 3 (checkerboard, all ones, all zeros) | 0 of 256 bits wrong each | 0 | tt | extracted tiles |
| function_tt and function_all, pattern 4 (from the DC sleep point holding A[5:2] xor A[1:0] xor 1010 in word A: fast wake, read all, SLEEP-edge read and write; again from the sleep point: soft wake, read all; every read after a mode change expects a word that a lost access cannot show) | 0 of 528 bits wrong at every corner | 0 | all five | extracted tiles |
| function_all, pattern 1 | 0 of 256 bits wrong at every corner | 0 | all five | extracted tiles |
| function_address (project): pattern 4's reads check the row and column decoding and the bit order | 0 at every corner | 0 | all five | extracted tiles |
| function_sense_points (project): fewest time points from 0.9 to 1.9 ns after any access's edge | 18 (ss, pattern 4) to 25 | >= 17 | all five | extracted tiles |
| access_ns | 2.861 ns at -40 C, 2.757 ns at 125 C | <= 5 ns | ss, 1.62 V | extracted tiles |
| access project rows: far bit-line difference at SAE; VVDD droop at the word line's rise (signed); reads whose DO moved before SAE; words wrong | 782.6 mV tt, 941.8 ss, 724.5 ff, 1,162.8 sf, 539.3 fs (least); -14.0 tt, -13.5 ss, -15.7 ff, -14.8 sf, -10.0 fs mV (VVDD above die VDD); 0; 0 | >= 120 mV; <= 20 mV; 0; 0 | every corner | extracted tiles |
| access_ff_cold (project): words wrong at ff, 1.98 V, -40 C | 0 | 0 | ff, -40 C | extracted tiles |
| read SNM, mean - 5 sigma | 318.5 tt, 324.5 ss, 270.7 ff, 252.9 sf, 322.8 fs mV | >= 50 mV | all five | schematic |
| read SNM at its worst point, mean - 5 sigma (project rows, DR-24) | 225.7 mV (mean 273.2, sigma 9.49) | >= 50 mV | sf, 1.62 V, 125 C | schematic |
| write margin, mean - 5 sigma | 644.8 tt, 510.2 ss, 753.6 ff, 644.8 sf, 428.7 fs mV | >= 150 mV | all five | schematic |
| hold SNM, mean - 5 sigma, 1.62 V, -40 / 125 C | 399.8 / 521.1 tt, 402.2 / 537.6 ss, 397.5 / 496.1 ff, 305.5 / 366.4 sf, 494.3 / 576.3 fs mV | >= 80 mV | all five | extracted tile |
| hold_qqb (project): least abs(Q - QB) over VVDD_clamp | 0.99999 or more | >= 0.8 | tt, both ends | extracted tile |
| hold_gmin (project): VVDD_clamp moved by gmin 1e-15 to 1e-14 | 0.04 mV or less at 125 C; 51.1 to 55.8 mV at -40 C, missed (listed) | <= 5 mV | tt, both ends | extracted tile |
| standby_ua | 0.1428 uA (array 0.1071, periphery 0.0004, always-on 0.0353) | <= 2 uA | ff, 1.98 V, 125 C | extracted tiles |
| wake_ratio_pct (soft wake's peak over fast wake's, through the package) | 18.9 tt, 23.3 ss, 22.2 ff, 24.7 sf, 17.2 fs % | <= 40 % | every corner | extracted tiles |
| fast_wake_ready_ns (stretch) | 6.15 ns | <= 15 ns | ss | extracted tiles |
| active_ua | 123.4 uA | <= 150 uA | tt | extracted tiles |
| header_droop_mv (reported) | 43.9 tt, 38.0 ss, 55.5 ff, 34.5 sf, 43.6 fs mV | none | every corner | extracted tiles |
| header-line edges (project, DR-26): EN_B[1..3] closing and opening; EN_B[0], ENP_B and ENPM_B closing | 0.082 to 0.156 ns; 2.87 (sf) to 6.83 ns, 1.45 (sf) to 3.80 ns, 1.25 (sf) to 2.93 ns (fs) | <= 0.2 ns; >= 1 ns; >= 1 ns; 1 to 5 ns | every corner | schematic |
| sense_amp_least_input (project) | 0.5 tt, 6 ss, 0.5 ff, 2.5 sf, 0.5 fs mV | <= 10 mV | every corner | schematic |
| sa_offset_sigma (project, DR-28); mean beside it | 12.6 mV tt (mean 0.67), 9.97 mV sf (mean 0.44) | <= 20 mV | tt, sf | schematic |
| row_decoder_one_hot, ctrl_cs_one_hot, ctrl_registers, ctrl_write_column (project) | 0 errors each | 0 | every corner | schematic |
| cell_read_time (project): the cell's read current into 20 fF, 120 mV | 21.4 (ff) to 44.1 ps (fs) | <= 500 ps | every corner | schematic |
| model_rsnm_error: the model's read-SNM mean less the 200 samples' | -0.537 tt, -0.489 ss, -0.517 ff, -0.475 sf, -0.620 fs mV | within +-10 mV | all five | model against schematic |
| model_rsnm_m5s (project) | 319.6 tt, 324.8 ss, 272.2 ff, 253.8 sf, 323.2 fs mV | >= 50 mV | all five | model |
| aged_rsnm_m5s (stretch): pull-up abs(Vth) +110 mV on the 1 side and pull-down Vth +125 mV on the 0 side (static data, DR-25); aged_toggled_rsnm_m5s (reported): both halves | 238.5 mV; 289.3 mV | >= 20 mV; none | ss | model |
| aged cell against transistors (project): 200 samples aged by the static shifts on their own draw, mean, against the model's aged mean (goal aged_model_error_mv) | 301.00 mV against 300.63 mV: -0.37 mV | within +-10 mV | ss | schematic against model |
| aging_eol_rsnm_m5s (project): read SNM mean - 5 sigma after the 15-year mission profile, static data (docs/aging.md); toggled data beside it (reported) | 167.30 mV at -40 C, 158.39 mV at 125 C; 237.73 and 238.56 mV | >= 50 mV | sf, both ends | model |
| model_yield256 (reported): yield of the 256 array cells, read, write and hold combined at the specification's limits | 1 to the double's precision at every corner | none | all five | model |
| sequencer: failures, unknown outputs, setup / hold slack, violations | 0, 0, 3.86 / 0.219 ns, 0 | 0, 0, >= 0, 0 | RTL; flow slow and fast | seq_bench, seq_flow |
| planted faults | per_hdr_gate_vss (periphery header left on) caught by standby_ua; bitcell_pd_pg_swapped caught by model_rsnm_m5s; wake_seq_skip_t2 caught by seq_failures; clamp_drain_no_contact caught by LVS (tiles) | caught | ff; every corner; RTL; layout | faults 3 of 3, tiles 1 of 1 |
| col_tile, replica_col: DRC, LVS, extraction; area | clean; 326.2 and 329 um2 | clean | layout | tiles |

Crossings of the ranges (outside CI, `make crossings`): 64 runs over eight crossings, fast and
hot at low supply (ff, 1.62 V, 125 C) included, every row met (docs/crossings.md). The DR-23
test (pattern 4 at tt with the sequencer slip `qen = ready` applied to a copy, outside CI) reads
word 5 on the SLEEP edge as 0000 and fails (docs/design-notes.md).

## On a fresh machine

The project needs `signoff`, the project's sign-off tool (with ngspice, xschem, Yosys,
Icarus Verilog, Verilator, the OpenROAD flow in `$FLOW_HOME` and the SKY130 kit in
`$PDK_ROOT`, all on this kind of machine). **Only SIGNOFF PASS is signed off**; SIGNOFF OPEN
means every failure is on the pending list.

The main job, the typical-corner function bench (checkerboard: every word written and read
back, each printed):

    make main

The tests (what `.ci/run` calls after installing its packages): pytest on the Python
measurements, then `signoff run` on every configuration in `signoff/`, after printing
`signoff/pending`:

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
  `benches/lib/` for the macro's stimulus and read-back and the cell bench's circuit,
  `benches/char/` for the setup and hold bench outside CI), `benches/package.spice`.
- `suksleep/measure.py`: butterfly SNM and write margin from the cell and hold benches' sweeps.
- `suksleep/model.py`: the margin-and-yield model and its command bench (`model` in
  `signoff/parts/model.toml`): lobes linear in the six devices' Vth shifts, sensitivities from
  Vth-shift runs of the cell at the run's corner, sigmas from the kit's mismatch expression;
  read, write and hold margins, the 272-cell yield, the combined yield of the 256 array cells,
  the aged read SNM for static and toggled data. `make model-table` writes `docs/model.md`.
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
