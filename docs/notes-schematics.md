# Notes: the periphery's hand-kept hierarchical schematics (DR-19)

ctrl, dffr, row_decoder and the top (`cells/suksleep.sch`) are hand-kept xschem schematics.
Before, ctrl and dffr were written by a script as a flat grid of transistors, the top by a
second script from a connection table, and row_decoder was one flat schematic of 180
transistors. The circuit did not change: the same devices, sizes, supplies and wells, net for
net (below).

## What is where

- Gate cells, each a `.sch` and `.sym` in `cells/`, static CMOS on the gated periphery supply:
  `inv`, `inv_drv` (the driver inverter, each device two fingers, for PMOS wider than 5 um),
  `nand2`, `nand3`, `nor2`. Pins: inputs, `Y`, `VDDP`, `VSS`; every PMOS n-well on `VDDP`
  like its source (DR-16), every NMOS body on `VSS`. In a stack, input A is the device at the
  output and the last input the one at the rail: give A the late input.
- Sizes are subcircuit parameters (`WN`, `WP`, and `LG` for `inv`), with the symbol's defaults
  (the minimum inverter's drive). Each instance in ctrl and row_decoder carries its sizes, and
  the text beside it gives the reason. The kit's symbols compute each device's junction areas
  from `W` and `nf`, so those follow the parameters too.
- `dffr` stays one leaf of 26 transistors (the static master-slave flop with asynchronous
  reset), now laid out by stage: clock and reset inverters, the master latch,
  the slave latch, each device with its size and reason. Its unused `VDD` pin is gone; nothing
  inside used it (every well was already on `VDDP`).
- `ctrl`: input buffers, 12 registers, address and select decoding, then the self-timed pulse
  (CLKD chain, TRIP latch, WLEN, WEN, SAE taper, PCH_B taper), left to right, with a note for
  each group. Its symbol, port order and every net that a bench or block connects are as
  before. Its `VDD` port is kept for the top's wiring; nothing inside uses it.
- `row_decoder`: address inverters, predecoders (PA: NAND3 with WLEN on top; PB: NAND2), the
  16 word-line drivers as two vector instances (`xwn[15:0]` NAND2s, `xwd[15:0]` drivers), and
  the dummy row into RWL with its three gate-load devices.
- `suksleep.sch`: the always-on blocks in the top row, the access path (ctrl, row_decoder, the
  16 column tiles, the replica column) in the middle, the read and write path (colmux_wd,
  sense_amp, iso) at the bottom, the estimated wire loads below, each with a note. The
  instances are in the old order, so `build/netlist/suksleep.spice` is byte for byte the same.
- `col_tile.sch` and `replica_col.sch` already held their cells as vector instances
  (`xc[15:0]`, `xr[3:0]`, `xd[11:0]`); xschem expands each into separate instances in the
  netlist (`xc[15]` to `xc[0]`), so each cell keeps its own mismatch draw. They are unchanged.
- `make netlist`: xschem writes a top-level `.subckt` line without parameters, so the netlist
  rule adds the symbol's template defaults as a continuation line (`+ WN=0.42 WP=0.84 LG=0.15`),
  which is what xschem itself writes for a child.
- signoff: the five gate cells are `[[cell]]`s in `signoff/parts/ctrl.toml`. row_decoder is a
  parent of gate cells: at first it stayed listed in `signoff/parts/periphery.toml`, which
  wrote its gate cells twice into every macro run (see the failures below); now the macro
  decks `.include build/netlist/row_decoder.spice` beside ctrl's, and it is no longer a cell
  (standby at ff, 125 C after that change: 0.15235 uA, row_decoder bench at tt: the same
  figures, `signoff sim`, 2026-12-25).

## Nothing changed: how it was checked

Netlists: `make all` on the commit before (7b77115) and after, then each block flattened down
to transistors (parameters put in) and compared two ways. (1) The sorted lists of
(device, W, L, nf, m). (2) Connectivity up to the names of internal nets: colour refinement
over the device-net graph. Port nets are compared by name and internal nets by position. Drain
and source count as interchangeable, gate and body do not. The comparison was tried on two
planted faults (the NOR's inputs swapped, a latch NAND's inputs swapped) and reported both.
All other netlists (bitcell, clamp, col_tile, colmux_wd, hdr_drv, header, iso, per_hdr,
precharge, replica_cell, replica_col, sense_amp, sleep_hold, wake_seq and the top) are byte for
byte the same apart from the path comment.

| block | devices before | devices after | sorted W/L/nf lists | connectivity |
|---|---|---|---|---|
| dffr | 26 | 26 | equal | equal (names also equal) |
| ctrl (with 12 dffr) | 444 | 444 | equal | equal |
| row_decoder | 180 | 180 | equal | equal |

ctrl's transistors, by kind and size (before = after): nfet 0.42/0.15 x120, 0.42/0.3 x29,
0.84/0.15 x50, 1.26/0.15 x18, 1.68/0.15 x3, 3/0.15 nf 2 x1, 4/0.15 nf 2 x1; pfet 0.42/0.15 x48,
0.42/0.3 x24, 0.84/0.15 x98, 0.84/0.3 x5, 1.68/0.15 x42, 3.36/0.15 x3, 6/0.15 nf 2 x1,
8/0.15 nf 2 x1. row_decoder: nfet 0.42 x4, 0.84 x12, 1 x5, 1.26 x15, 1.68 x37, 2 x17;
pfet 0.84 x27, 1.26 x37, 1.68 x4, 2 x5, 4 x17 (all L 0.15, nf 1). Every PMOS body in both is on
VDDP and every NMOS body on VSS, before and after.

Simulations: each `signoff sim` below ran on 2026-12-25 (UTC), before on 7b77115 and after on
b211d20 (the change). They use the extracted column tiles and replica column (capacitance
only), with the rest of the macro on its schematic; the row_decoder bench uses the schematic
only.

| bench (command) | before (start to end, UTC) | after (start to end, UTC) | figures before | figures after |
|---|---|---|---|---|
| function, `signoff sim signoff/suksleep.toml function --corner tt --at pattern=1 --out /tmp/sch/fn_before` (`fn_after`) | 22:57:36 to 23:20:17 | 23:20:17 to 23:37:00 | errors 0, reads 64, bits 256 | errors 0, reads 64, bits 256; the 128 `run 1 cycle ... write/read word ...` lines of the log are identical |
| access, `... access --corner tt --out /tmp/sch/acc_before` (`acc_after`) | 22:57:36 to 23:01:59 | 23:12:12 to 23:19:35 | tt: t_access_ns 1.9333, bl_diff_mv 801.56, far_swing_wl_fall_mv 1542.8; -40 C: 1.9251, 1028.2, 1610.1; 125 C: 2.0019, 664.81, 1355.7 | tt: 1.9334, 801.59, 1542.8; -40 C: 1.9251, 1028.8, 1610.2; 125 C: 2.0018, 664.82, 1355.7 |
| (access, every temperature) | | | vvdd_wl_drop_mv 0, do_before_sae 0, errors 0, reads 3, edges_timed 8 | the same |
| row_decoder, `... row_decoder --corner tt --out /tmp/sch/rd_before` (`rd_after`) | 23:01:59 to 23:02:17 | 23:11:44 to 23:12:03 | decoder_errors 0 of 256, t_wlen_wl_ns 0.23339, t_wlen_rwl_ns 0.24213, wl_rise_ps 158.45 | identical, every figure |
| standby, `... standby --corner ff --out /tmp/sch/sb_before` (`sb_after`) | 23:02:17 to 23:04:05 | 23:19:35 to 23:22:10 | i_standby_ua 0.14352: array 0.10714, periphery 0.00039707, always-on 0.035989; vddp_v 8.96e-5 | 0.15235: array 0.10693, periphery 0.0003757, always-on 0.045047; vddp_v 1.02e-4 |

Access: the largest change is 0.06 % (bl_diff at -40 C, 1028.2 to 1028.8 mV). Device lists and
connections are the same, but the order of nodes and devices is not. The gates now expand as
subcircuit instances, ctrl's instances come in a new order, and internal nodes have new names
(`xdut.xctrl.xgob.n1` for `n6_0`). So KLU's matrix ordering, and with it the time steps,
differ a little.

Standby: the sleep operating point is the same to within 4.2 nV at every one of the 1,169
nodes (the largest change is `xdut.xdec.rpa`, 95.7003 to 95.7045 uV). The array current (from
the bench's copies of the headers and clamps) agrees within 0.2 %. The always-on figure is
the source's current less the two copies, and the source's current through the package is
numerically noisy at this level. Rerunning each run's own deck (`run.sp`, with the
`.spiceinit` that signoff wrote, on the same date) and printing its mean over 5 ns windows
from 20 to 60 ns gives:

| 5 ns window from | 20 | 25 | 30 | 35 | 40 | 45 | 50 | 55 ns |
|---|---|---|---|---|---|---|---|---|
| source, before (uA) | 0.1450 | 0.1403 | 0.1300 | 0.1399 | 0.1524 | 0.1445 | 0.1397 | 0.1564 |
| source, after (uA) | 0.1433 | 0.1416 | 0.1665 | 0.1543 | 0.1506 | 0.1470 | 0.1589 | 0.1565 |
| header and clamp copies, before (uA) | 0.1077 | 0.1074 | 0.1075 | 0.1070 | 0.1072 | 0.1067 | 0.1077 | 0.1091 |
| header and clamp copies, after (uA) | 0.1075 | 0.1076 | 0.1069 | 0.1070 | 0.1070 | 0.1070 | 0.1077 | 0.1076 |

The source's window means swing by 0.03 uA (peaks to 0.5 uA) within one run, while the copies
hold within 2 %. The 0.009 uA between the two runs' 40 ns means is within that spread. The
package capacitor's own share (20 pF times the change in die VDD over the window) is -0.0009
uA before and -0.0002 uA after, too small to explain it. The standby figure's last digits come
from the solver, not from the circuit; the limit (2 uA) is far away.

Tiles: `signoff run signoff/tiles.toml` on b211d20, 2026-12-25 23:38 UTC: SIGNOFF PASS (drc,
lvs, pex, spec, faults).

## Failures met, their causes and fixes

- Parameters missing from the leaf netlist. The first netlists of the gate cells had
  `.subckt inv A Y VDDP VSS` with no parameters, while the parents' instances pass
  `WN=... WP=...`. xschem writes a symbol's template parameters on the `.subckt` line only
  when it netlists the cell as a child, and `make netlist` netlists each cell as the top.
  Fix: the netlist rule appends the `.sym` template's parameters. A bench of one inverter
  (parameters against fixed sizes, L 0.3, 5 fF) gave equal delays (34.80 and 56.75 ps) and
  equal junction areas (`ad` 0.9744 um2 for the 3.36 um PMOS), so `W=WP` reaches the junction expressions.
- A listed parent's children defined twice. With row_decoder a parent and still a
  `[[cell]]`, signoff writes its children (inv, nand2, nand3) with it and again as cells. Every
  macro run's log then carries `Warning: redefinition of .subckt inv, ignored` (and nand2,
  nand3): the copies are identical, and ngspice keeps the first. The clean form is to delist
  row_decoder and `.include $ROOT/build/netlist/row_decoder.spice` beside ctrl's include in
  the five macro decks (function, access, standby, wake, power). Tried on a copy: standby at ff
  then gave the same figures as above and no redefinition, and the row_decoder bench gave the
  same figures. Fix: that change, made in the five macro decks.
- Net names and case. ngspice folds case, so ctrl's internal nets keep names that differ from
  its ports in more than case (`a0`..`a5`, `ra_b0`..; never `a[0]` beside port `A[0]`).
