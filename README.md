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
                           |-- READY --> ctrl                |-- ENP_B, EN_B[1] --> per_hdr --> VDDP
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

All figures come from the schematic (no block is drawn, no model yet), at the corner named,
from the run named. "CI run" is `bash .ci/run` (pytest, then `signoff run
signoff/suksleep.toml`) on a clean clone of commit 0b645ac with an empty HOME: 92.7 minutes,
verdict SIGNOFF FAIL on the planted fault alone (the spec group OPEN: every failure listed in
`signoff/pending`; goals and lock passed). The fault's miss came from the bench's judge of the
sleep operating point, which refused the faulted macro's true operating point; it is mended in
the next commit. Checked after the mend: `signoff run signoff/suksleep.toml --only faults` on a
clean clone ran the faulted standby bench (27.2 uA at ff, 125 C, against 0.132 uA unfaulted
and the 2 uA limit), but that check's clean baseline is a whole spec run, and it was stopped
for time: neither it nor the whole CI run has been repeated on the mended commit. "sim" is `signoff sim signoff/suksleep.toml BENCH --corner C`. Limits are the
specification's; what is unmet or not built is in `signoff/pending`, which CI prints.

| row | figure | limit | corner | run |
|---|---|---|---|---|
| function_tt, patterns 1, 2, 3 (checkerboard, all ones, all zeros) | 0 of 256 bits wrong each | 0 | tt | CI run |
| function_tt, pattern 4: from the DC sleep point, fast wake, read all, SLEEP-edge read and write; then from the DC sleep point again, soft wake, read all | 0 of 528 bits wrong (132 words) | 0 | tt | CI run |
| function_address, pattern 5 (D = A[3:0] xor {0,0,A[5:4]}) | 0 of 256 bits wrong | 0 | tt | CI run |
| function_all, patterns 1 and 4 | 0 bits wrong at tt, ff, fs; no figure at ss and sf (-40 C: no sleep operating point, listed) | 0 | all five | CI run |
| read SNM, mean - 5 sigma (200 samples) | 318.5 tt, 324.5 ss, 270.7 ff, 252.9 sf, 322.8 fs mV | >= 50 mV | all five | CI run |
| write margin, mean - 5 sigma (200 samples) | 644.8 tt, 510.2 ss, 753.6 ff, 644.8 sf, 428.7 fs mV | >= 150 mV | all five | CI run |
| hold SNM, mean - 5 sigma (200 samples, 1.62 V), -40 / 125 C | 400.3 / 530.4 tt, 402.2 / 525.4 ss, 397.7 / 512.1 ff, 304.8 / 364.0 sf, 497.1 / 592.2 fs mV | >= 80 mV | all five | CI run |
| hold_qqb (project): least abs(Q - QB) over VVDD_clamp | 0.99999 or more in every sample | >= 0.8 | all five, both ends | CI run |
| hold_gmin (project): VVDD_clamp moved by gmin 1e-15 to 1e-14 | within 5 mV at 125 C; 36 to 172 mV at -40 C, missed (listed) | <= 5 mV | all five, both ends | CI run |
| access_ns | 2.40 ns at 125 C; no figure at -40 C (listed) | <= 5 ns | ss, 1.62 V | CI run |
| access at the other corners (project rows: far BL difference at SAE, VVDD drop at WL rise, words wrong) | tt 1.71 ns, 815 mV, 0 mV, 0; ff 1.38 ns, 714 mV, 0, 0; fs 2.08 ns, 556 mV, 0, 0; ss 125 C 623 mV, 0, 0; no figure at sf (listed) | >= 120 mV, <= 20 mV, 0 | every corner | CI run |
| standby_ua | 0.132 uA | <= 2 uA | ff, 1.98 V, 125 C | CI run |
| wake_ratio_pct | 24.5 % tt (fast 3.57, soft 0.88 mA); 25.9 % ff (5.04, 1.30 mA); 20.7 % fs (2.93, 0.61 mA); no figure at ss and sf (listed) | <= 40 % | every corner | CI run |
| fast_wake_ready_ns (stretch) | 3.55 ns tt, 3.15 ns ff, 3.8 ns fs; no figure at ss (listed with the cold operating point) | <= 15 ns | ss | CI run |
| active_ua | 103.3 uA | <= 150 uA | tt | CI run |
| header_droop_mv (reported) | 50.1 mV tt, 61.8 mV ff, 44.0 mV fs | none | every corner | CI run |
| sequencer: failures, unknown outputs, setup / hold slack, violations | 0, 0, 3.86 ns / 0.219 ns, 0 | 0, 0, >= 0, 0 | RTL; flow slow and fast | CI run (seq_bench, seq_flow) |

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

## Layout of the repository

- `cells/`: xschem schematics and symbols, one block a file. The array's cells are kept by
  hand (LVS compares the drawing with them); ctrl's are written by `scripts/draw_ctrl.py`
  (through `scripts/schlib.py`) and say so, the top `cells/suksleep.sch` by
  `scripts/place_top.py`. `make netlist` writes `build/netlist/NAME.spice`.
- `layout/`: Magic Tcl, one script a cell: the bit cell, precharge, header, clamp, replica cell,
  the column tile, the replica column and the array. `make layout` draws them into
  `build/layout/` (`mk/layout.mk`); `signoff run signoff/tiles.toml` checks col_tile and
  replica_col (DRC, LVS, extraction, one bench each on the extracted netlist).
- `rtl/wake_seq.sv`, `tb/`, `flow/`: the sequencer, its self-checking bench (Icarus and
  Verilator, against a model) and its OpenROAD flow script; `scripts/synth_wake_seq.sh`
  builds its transistor netlist from the kit's cells (`make seq-netlist`, `mk/seq.mk`).
- `benches/`: plain ngspice decks (macro benches, `benches/blocks/` for single blocks,
  `benches/lib/` for the macro's stimulus and read-back), `benches/package.spice`.
- `suksleep/measure.py`: butterfly SNM and write margin from the cell and hold benches' sweeps.
- `signoff/`: the configuration (`suksleep.toml`, its parts, the locked limits' copy) and
  `pending`.
- `tests/`: pytest tests, `tests/cases/` (inputs written here), `tests/faults/` (planted faults).
- `docs/`: the datasheet (`docs/datasheet.md`, its plots in `docs/img/` written by
  `scripts/plot_datasheet.py` from the runs it names), design notes (failures, causes, fixes,
  bench costs), the review table;
  `doc/design_review.rst`: the review cases that held.
