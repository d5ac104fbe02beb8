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
signoff/tiles.toml) on a clean clone of commit fb66034 with `../shared` beside it and an empty
HOME, 8 cores, nothing else running: 68.3 minutes (4,096 s; signoff's spec group 66.6 minutes);
suksleep SIGNOFF OPEN (spec 63 of 64 items passed; the one miss, hold_gmin, is in
`signoff/pending`; lock, the 20 goals and the three planted faults of this configuration
passed), tiles SIGNOFF PASS (DRC, LVS, extraction, its rows and the planted layout fault).
Every figure equals that of the CI run on 53fe61a (58.6 minutes), the commit before the
function bench was made to resolve each read's sensing (chgtol 1e-15, reltol 3e-3:
docs/design-notes.md). CI's time is over DR-17's 60 minutes, and DR-8's 240 core-minutes and
15 minutes a run are not met (`signoff/pending`, ci_budget). The macro benches
(function, access, standby, wake, power) run on
the **extracted** column tiles and replica column (capacitance only) with the rest of the macro
on its schematic; the cell, model and sense_amp benches on the schematic; the hold bench on the
extracted tile with a schematic bit cell for its butterflies (signoff's own summary labels
every row "schematic"; `signoff/pending`, tool_netlist_label). Mismatch rows: 200 fixed-seed
samples a corner. "signoff sim" marks a figure taken by `signoff sim` after the main periphery
header got its own line (DR-26) and the sense amplifier's latch NMOS went to 4/0.15 (DR-28), or
a new row's; the function rows were run at tt only since (patterns 1 and 4, 0 bits wrong), and the
CI run's figure stands for every row not so marked. Limits are the specification's; what is
unmet or not built is in `signoff/pending`, which CI prints. Only SIGNOFF PASS is signed off.

| row | figure | limit | corner | source |
|---|---|---|---|---|
| function_tt, patterns 1, 2, 3 (checkerboard, all ones, all zeros) | 0 of 256 bits wrong each | 0 | tt | extracted tiles, CI run |
| function_tt, pattern 4: from the DC sleep point, fast wake, read all, SLEEP-edge read and write; again from the DC sleep point, soft wake, read all | 0 of 528 bits wrong (132 words), the checkerboard held; with the address pattern held (below), 0 of 528 | 0 | tt | extracted tiles, CI run; address pattern: signoff sim on 2b8d604 |
| function_all, patterns 1 and 4 | 0 bits wrong at every corner, -40 C included (ss, sf), pattern 4 with the checkerboard held | 0 | all five | extracted tiles, CI run |
| function_address (project): pattern 4 with word A holding A[5:2] xor A[1:0] xor 1010 in the DC sleep point (aliased rows and columns, swapped bits), and every read after a mode change expecting a word that a lost access cannot show (DR-23) | 0 of 528 bits wrong at tt, ss and fs; ff and sf not yet run with it | 0 | all five | extracted tiles, signoff sim on 2b8d604 |
| access_ns | 2.845 ns at -40 C, 2.752 ns at 125 C | <= 5 ns | ss, 1.62 V | extracted tiles, CI run |
| access at the other corners: time; far BL difference at SAE (project, >= 120 mV); VVDD drop at WL rise (project, <= 20 mV); reads whose DO moved before SAE (project, 0); words wrong (project, 0) | tt 1.933 ns, 802 mV; ff 1.557 ns, 762 mV; fs 2.366 ns, 547 mV; sf 2.531 ns, 1,152 mV; ss 125 C 592 mV; 0 mV, 0 and 0 everywhere | see row | every corner | extracted tiles, CI run |
| far pair's swing at WL's fall (reported, DR-15) | 1,543 mV tt, 1,112 mV fs (least) | none | every corner | extracted tiles, CI run |
| sense_amp_least_input (project): least input resolved right, both signs, reltol 1e-3 and 2e-3, PCH_B released 0.3 ns before to 0.2 ns after SAE | 0.5 tt, 3 ss, 0.5 ff, 1 sf, 0.5 fs mV | <= 10 mV | every corner | schematic, CI run |
| row_decoder_one_hot (project): each row address selects exactly one word line | 0 errors (256 word lines compared) | 0 | every corner | schematic, signoff sim on fa17994 |
| ctrl_cs_one_hot, ctrl_registers, ctrl_write_column (project): ctrl with the decoder, column muxes and sense amplifiers; one CS for each column address, RA = A[5:2] and DI = D, each write pulling only the addressed column's line of each bit | 0, 0 and 0 errors (40 selects, 64 bits, 256 lines) | 0 | every corner | schematic, signoff sim on fa17994 |
| read SNM, mean - 5 sigma | 318.5 tt, 324.5 ss, 270.7 ff, 252.9 sf, 322.8 fs mV | >= 50 mV | all five | schematic, CI run |
| read SNM at its worst point (project rows rsnm_*_sf_hot, goal rsnm_m5s_sf_hot_mv): sf, 1.62 V, 125 C, mean - 5 sigma | 225.7 mV (mean 273.2, sigma 9.49 mV) | >= 50 mV | sf, 125 C | schematic, signoff sim |
| write margin, mean - 5 sigma | 644.8 tt, 510.2 ss, 753.6 ff, 644.8 sf, 428.7 fs mV | >= 150 mV | all five | schematic, CI run |
| hold SNM, mean - 5 sigma (1.62 V), -40 / 125 C | 399.8 / 521.1 tt, 402.2 / 537.6 ss, 397.5 / 496.1 ff, 305.5 / 366.4 sf, 494.3 / 576.3 fs mV | >= 80 mV | all five | extracted tile, CI run |
| hold_qqb (project): least abs(Q - QB) over VVDD_clamp | 0.99999 or more | >= 0.8 | all five, both ends | extracted tile, CI run |
| hold_gmin (project): VVDD_clamp moved by gmin 1e-15 to 1e-14 | 0.04 mV or less at 125 C; 51.1 to 55.8 mV at -40 C, missed (listed) | <= 5 mV | tt, both ends | extracted tile, CI run |
| standby_ua | 0.1428 uA: array 0.1071, periphery 0.0004, always-on 0.0353 uA, with the main periphery header's own driver and the sense amplifier's wider latch (0.1447 uA in the CI run before them; 0.1524 uA on c8f1527 and 0.1435 uA on 7d28023 with one circuit: the always-on share moves by several nA between solutions, docs/design-notes.md) | <= 2 uA | ff, 1.98 V, 125 C | extracted tiles, signoff sim (CI run before) |
| wake_ratio_pct (peak soft / peak fast through the package) | 18.6 % tt (0.74 / 3.98 mA), 24.1 % ss, 21.8 % ff, 24.5 % sf, 17.6 % fs (CI run before the main periphery header's own driver: 23.4, 27.2, 25.1, 29.5, 21.1 %) | <= 40 % | every corner | extracted tiles, signoff sim |
| fast_wake_ready_ns (stretch) | 6.1 ns ss (4.05 tt, 3.6 ff, 6.15 sf, 4.35 fs; before the main periphery header's own driver 6.2, 3.75, 3.3, 6.4, 3.95 ns in the CI run) | <= 15 ns | ss | extracted tiles, signoff sim |
| header-line edges (project, hdr_drv bench with the top's loads, DR-26): finger lines EN_B[1..3] closing and opening; trickle lines EN_B[0] and ENP_B closing; the main periphery header's line ENPM_B closing | fingers 0.082 to 0.156 ns; EN_B[0] 2.87 ns least (sf), ENP_B 1.45 ns least (sf); ENPM_B 1.25 (sf) to 2.93 ns (fs) | <= 0.2 ns; >= 1 ns; >= 1 and <= 5 ns | every corner | schematic, signoff sim |
| active_ua | 123.3 uA with the sense amplifier's wider latch NMOS and the main periphery header's own line (121.8 uA in the CI run before them; 103.3 uA on the schematic tiles before that); header droop 44.0 mV | <= 150 uA | tt | extracted tiles, signoff sim |
| header_droop_mv (reported) | 44.0 tt, 39.0 ss, 54.8 ff, 35.1 sf, 43.4 fs mV | none | every corner | extracted tiles, CI run |
| sequencer: failures, unknown outputs, setup / hold slack, violations | 0, 0, 3.86 ns / 0.219 ns, 0 | 0, 0, >= 0, 0 | RTL; flow slow and fast | CI run (seq_bench, seq_flow) |
| planted faults (four) | per_hdr_gate_vss (periphery header left on): caught by standby_ua; bitcell_pd_pg_swapped (pull-down and pass-gate widths exchanged): caught by model_rsnm_m5s (-2.39 mV at ff in a `--only faults` run); wake_seq_skip_t2 (a soft-wake stage skipped): caught by seq_failures (3,780 failures in that run); clamp_drain_no_contact: caught by LVS (tiles) | caught | ff; every corner; RTL; layout | CI run (faults 3 of 3, tiles 1 of 1) |
| col_tile, replica_col: DRC, LVS, extraction; area | clean; 326.2 um2 and 329 um2 | clean | layout | CI run (tiles) |
| model_rsnm_error: model read-SNM mean less the 200 samples' (the cell bench's very samples) | -0.537 tt, -0.489 ss, -0.517 ff, -0.475 sf, -0.620 fs mV | within +-10 mV | all five | model against schematic, CI run |
| model_rsnm_m5s (project): the model's read SNM, mean - 5 sigma | 319.6 tt, 324.8 ss, 272.2 ff, 253.8 sf, 323.2 fs mV | >= 50 mV | all five | model, CI run |
| aged_rsnm_m5s (stretch): read SNM mean - 5 sigma, pull-up abs(Vth) +110 mV, pull-down Vth +125 mV | 289.3 mV | >= 20 mV | ss | model, CI run |
| access_ff_cold (project): words read wrong at ff, 1.98 V, -40 C (a crossing; the sleep point's second try) | 0 | 0 | ff, -40 C | extracted tiles, CI run |

Crossings of the ranges (outside CI, `make crossings`): 64 runs over eight crossings, fast and hot
at low supply (ff, 1.62 V, 125 C) included, every row met (docs/crossings.md).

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
  read, write and hold margins, the 272-cell yield, the aged read SNM. `make model-table` writes
  `docs/model.md`.
- `signoff/`: the configuration (`suksleep.toml`, its parts, the locked limits' copy) and
  `pending`.
- `tests/`: pytest tests, `tests/cases/` (inputs written here), `tests/faults/` (planted faults).
- `docs/`: the datasheet (`docs/datasheet.md`, its plots in `docs/img/` written by
  `scripts/plot_*.py` from the runs it names), the characterisation runs outside CI
  (`docs/char.md`, `make datasheet`, `mk/datasheet.mk`, `char/char.toml`), the model's table
  (`docs/model.md`), design notes (failures, causes, fixes, bench costs), the review table;
  `doc/design_review.rst`: the review cases that held.
