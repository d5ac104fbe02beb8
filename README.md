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
cells and simulated from their SPICE. Nothing is drawn yet: every figure below comes from the
schematic.

## Block diagram

```
 always-on (VDD): wake_seq, hdr_drv, iso (Q = DO AND QEN, WL/CS/PCH_B clamps), clamps
 SLEEP,FAST,RST_N,CLK -> wake_seq -- EN[3:0],ENP --> hdr_drv -- EN_B[3:0] --> 17 column headers
                           |-- READY --> ctrl                |-- ENP_B, EN_B[1] --> per_hdr --> VDDP
                           '-- QEN ----> iso, ctrl (reset, sense-amp DO reset)
 gated periphery (VDDP): ctrl, row_decoder, colmux_wd x4 (select gates on VDD), sense_amp x4
 A,D,WE,CE,CLK -> ctrl (registers) -- RA[3:0],WLEN --> row_decoder -- WL[15:0] --> array
                  ctrl -- WLEN --> dummy decoder row -- RWL (far end) --> replica_col -- RBL --> ctrl
                  ctrl -- PCH_B, CS[3:0], RDEN, WEN, SAE, DI[3:0], RST_B
 array: col_tile x16 (16 bitcells, precharge, header, clamp on the column's VVDD) + replica_col
 BL,BLB -> colmux_wd x4 (read mux, write driver, sense-line precharge) -> sense_amp x4 -> iso -> Q
 VDD --[package R 2 ohm, L 2 nH, C 20 pF (Q = 5), in the benches]-- die VDD
```

## Results

All figures come from the schematic (no block is drawn, no model yet), at the corner named,
from the run named. "Partial CI run" is `signoff run signoff/suksleep.toml` on a clean clone of
commit 4c62bf3, stopped after its cell bench and about 920 of the hold bench's 2,000 samples (fixed
seeds; figures computed from the runs' own outputs); "sim" is `signoff sim signoff/suksleep.toml
BENCH --corner C` on the schematic, run between commits 6f13753 and 1c734e3 (the benches' way
of finding the sleep operating point changed in between; the tt operating point did not move).
Limits are the
specification's; what is unmet or not built is in `signoff/pending`, which CI prints.

| row | figure | limit | corner | run |
|---|---|---|---|---|
| function_tt, pattern 1 (checkerboard) | 0 of 256 bits wrong | 0 | tt | sim |
| function_tt, pattern 3 (all zeros) | 0 of 256 bits wrong | 0 | tt | sim |
| function_address, pattern 5 | 0 of 256 bits wrong | 0 | tt | sim |
| function_tt, pattern 2 (all ones) | 0 of 256 bits wrong | 0 | tt | sim |
| function_tt, pattern 4: from the DC sleep point, fast wake, read all, SLEEP-edge read and write; then from the DC sleep point again, soft wake, read all | 0 of 528 bits wrong (132 words) | 0 | tt | sim |
| read SNM, mean - 5 sigma (200 samples) | 318 tt, 325 ss, 271 ff, 253 sf, 323 fs mV | >= 50 mV | all five | partial CI run |
| write margin, mean - 5 sigma (200 samples) | 645 tt, 510 ss, 754 ff, 645 sf, 429 fs mV | >= 150 mV | all five | partial CI run |
| hold SNM, mean - 5 sigma (200 samples, 1.62 V) | 408 / 530 tt, 379 / 526 ss (-40 / 125 C); 44 at ff, -40 C from 112 samples, split by metastable operating points that the bench has since been mended for (3 samples after: mean 447 mV, sigma 13.7 mV) | >= 80 mV | tt, ss, ff | partial CI run; sim after the mend |
| access_ns | 2.40 ns at 125 C; no figure at -40 C (no sleep operating point) | <= 5 ns | ss, 1.62 V | partial CI run |
| access project rows: far BL difference at SAE, VVDD drop at WL rise, words wrong | 714 mV, 0 mV, 0 (ff); 556 mV, 0 mV, 0 (fs); 623 mV, 0 mV, 0 (ss, 125 C) | >= 120 mV, <= 20 mV, 0 | ff, fs, ss | sim; partial CI run |
| standby_ua | 0.138 uA | <= 2 uA | ff, 1.98 V, 125 C | sim |
| wake_ratio_pct | 34.1 % tt (fast 3.50, soft 1.19 mA); 30.8 % ff (5.01, 1.54 mA); 44.2 % fs (2.91, 1.29 mA), missed | <= 40 % | tt, ff, fs | sim |
| fast_wake_ready_ns (stretch) | 3.55 ns tt, 3.15 ns ff, 3.8 ns fs | <= 15 ns | ss (not yet run there) | sim |
| active_ua | 103 uA | <= 150 uA | tt | sim |
| header_droop_mv (reported) | 50.1 mV | none | tt | sim, same run |
| sequencer: failures, unknown outputs, setup / hold slack, violations | 0, 0, 3.86 ns / 0.219 ns, 0 | 0, 0, >= 0, 0 | RTL; flow slow and fast | sim (seq_bench, seq_flow) |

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

## Layout of the repository

- `cells/`: xschem schematics and symbols, one block a file. The array's and ctrl's schematics
  are written by `scripts/draw_array.py` and `scripts/draw_ctrl.py` (through
  `scripts/schlib.py`) and say so; the top `cells/suksleep.sch` by `scripts/place_top.py`.
  `make netlist` writes `build/netlist/NAME.spice`.
- `rtl/wake_seq.sv`, `tb/`, `flow/`: the sequencer, its self-checking bench (Icarus and
  Verilator, against a model) and its OpenROAD flow script; `scripts/synth_wake_seq.sh`
  builds its transistor netlist from the kit's cells (`make seq-netlist`, `mk/seq.mk`).
- `benches/`: plain ngspice decks (macro benches, `benches/blocks/` for single blocks,
  `benches/lib/` for the macro's stimulus and read-back), `benches/package.spice`.
- `suksleep/measure.py`: butterfly SNM and write margin from the cell and hold benches' sweeps.
- `signoff/`: the configuration (`suksleep.toml`, its parts, the locked limits' copy) and
  `pending`.
- `tests/`: pytest tests, `tests/cases/` (inputs written here), `tests/faults/` (planted faults).
- `docs/`: design notes (failures, causes, fixes, bench costs), the review table;
  `doc/design_review.rst`: the review cases that held.
