# suksleep: layout notes (the drawn column tile, replica column and array)

What was drawn, its size, its checks and the extracted figures, and each failure met on the
way with its cause and fix. Runs are named; "tiles run" is `signoff run signoff/tiles.toml` on
the branch's last commit (SIGNOFF PASS: lock, DRC, LVS, extraction, spec and the planted fault).

## What was drawn

Magic Tcl, one script a cell in `layout/`, painted by hand (no router, no generator library):
`make layout` draws every cell in one Magic session into `build/layout/` (`mk/layout.mk`).

| cell | script | size (um) | contents |
|---|---|---|---|
| bitcell | bitcell.tcl | 5.6 x 3.1 | 6T, logic rules, mirrored about its vertical axis (both storage nodes see the same neighbours); VSS rail (metal 1) below, VDD rail with the n-well tap above; WL on metal 3; BL, BLB and two VVDD lines on metal 2 |
| replica_cell | replica_cell.tcl | 5.6 x 3.1 | the bit cell with QB tied to VVDD on metal 1; its word-line landing left for replica_col |
| precharge | precharge.tcl | 5.6 x 2.75 | MPL, MPR 0.42/1 under BL and BLB, MEQ 0.42/0.5 on the axis; PCH_B on metal 3 |
| header | header.tcl | 5.6 x 3.8 | MH1-MH3 0.6/0.18 and the trickle finger MH0 0.42/2 as vertical strips; each gate to its own metal-3 line EN_B[k]; drains to a VVDD bus on metal 1 |
| clamp | clamp.tcl | 5.6 x 2.0 | MCL 0.84/0.3, gate and drain joined on local interconnect, to the VVDD bus |
| col_tile | col_tile.tcl | 5.6 x 58.15 (326.2 um2 with the n-well's overhang) | 16 bit cells from y = 0 (cell 0 at the bottom, where the bit lines leave for the column mux), precharge, header, clamp; supply straps on metal 4 (VSS at x = -1.35, VDD at x = +1.35) with a via stack on every rail; VVDD labelled |
| replica_col | replica_col.tcl | 5.6 x 58.15 (329 um2 with the VSS landing below) | the tile with replica cells: rows 0-3 on RWL (metal-2 line left of the axis), rows 4-15 with their word line on VSS (metal-2 line right of the axis, joined to cell 0's VSS rail below the tile); WL[15:0] pass through on metal 3, joined to no cell |
| array | array.tcl | 95.2 x 59.45 (tiles: 95.2 x 58.15 = 5,536 um2) | 16 tiles on the 5.6 um pitch and the replica column at the far end of the word lines; RWL on metal 3 along the bottom edge from the near end to the replica column |

Device sizes are the schematics' (LVS compares W and L within 1%); the layout forced none to change.

## Schematics kept by hand (DR-19)

`cells/col_tile.sch`, `precharge.sch`, `header.sch`, `clamp.sch`, `replica_cell.sch` and
`replica_col.sch` are now hand-kept sources; `scripts/draw_array.py`, which wrote them and
nothing else, is gone (draw_ctrl.py, place_top.py and schlib.py went later: ctrl, row_decoder and the top are hand-kept too, docs/notes-schematics.md). `make netlist` gives
the same netlists as before for every cell except one change that the layout forced:

- LVS takes no ideal element in a drawn block's schematic (tiles run, first try: "the schematic
  holds ideal elements, which can't be drawn: Cw_bl, Cw_blb, Cw_vvdd"). The estimated wire
  loads left col_tile and replica_col. The bit lines' (Cw_bl[15:0], Cw_blb[15:0], Cw_rbl, 6 fF
  each) moved to the top (`cells/suksleep.sch`), so the schematic
  macro keeps them; Cw_vvdd (8 fF a column) and Cw_rblb (6 fF) sit on nets inside the tiles and
  were dropped: the schematic macro's VVDD and RBLB now carry only their devices. Effect, access
  bench at tt, 27 C, schematic (`signoff sim signoff/suksleep.toml access --corner tt`):
  t_access_ns 1.7066 on this branch against 1.7063 on c68b43a (a clean clone, same command with
  `--at temp=27`), far BL difference at SAE 892.1 against 865.8 mV, 0 words wrong in both. The
  branch's run at tt, -40 C ends without a figure, as on main (cold_sleep_op, listed).

## Checks

| check | col_tile | replica_col | run |
|---|---|---|---|
| DRC, KLayout deck and Magic full rules | 0 errors | 0 errors | tiles run |
| LVS (Magic extraction, netgen) | match | match | tiles run |
| bench row (extracted netlist) | tile_read: 47.9 ps tt, 60.9 ps ss, 38.5 ps ff (max 500) | replica_trip: 76.5 ps tt, 90.0 ps ss, 69.6 ps ff (max 500) | tiles run |
| planted fault `tests/faults/clamp_drain_no_contact.patch` | caught by lvs:col_tile (the clamp's drain and gate on a net of their own) | | tiles run |

- The bit cell alone: DRC 0 errors (KLayout and Magic full rules) and LVS match against
  `cells/bitcell.sch` (ports labelled in a scratch copy, `signoff run --only drc,lvs` on a
  scratch configuration that is not committed; area 18.48 um2 with the n-well's overhang).
- The array: Magic's full rules, 0 errors (not a signoff cell; Magic DRC run by hand on
  `build/layout/array.mag`).
- tile_read: write 0 into all 16 cells through a bench write driver, precharge 10 ns, raise
  WL[15]; time from WL[15] at half supply to BLB - BL = 120 mV. A cell that was not written
  pulls the other line and the measure fails, which voids the run. Read in the waveform (tt and
  ss, extracted): BL falls from 1.94 V to 1.34 V in the first 150 ps, BLB holds, VVDD stays
  within 20 mV.
- replica_trip: RWL at half supply to RBL at half supply (ctrl's receiver), 2 fF load.

## Real lengths and extracted capacitance (estimated loads beside them)

Magic's wiring capacitance, every coupling counted as load (`make array-caps`, flat extraction of
`build/layout/array.mag` with `cthresh 0`, summed by `suksleep/netcap.py`; build/array/caps.txt).
Gate and junction capacitance is in the devices, not here, as the schematic's estimates were
wire loads only. "Tile alone" is signoff's extraction of one tile (tiles run,
build/extracted/*.spice).

| net | drawn length | extracted, array | extracted, tile alone | estimate now in the schematic |
|---|---|---|---|---|
| WL[i] | 95.2 um of metal 3 over 17 columns (poly 4.4 um in each cell) | 30.1 fF (WL[0]), 30.2 fF (WL[15]) | 1.72 fF a tile (x 17 = 29.3) | Cw_wl 15 fF (top) |
| RWL | 92.2 um of metal 3 along the bottom edge + 12.8 um of metal 2 in the replica | 18.2 fF | 6.3 fF (replica column's part) | Cw_rwl 15 fF (top) |
| BL, BLB | 52.35 um of metal 2 (49.6 over the cells) | 11.6 fF (BL[0], at the edge); 13.3-13.4 fF (BLB[0], BL[15], BLB[15]) | 11.0 / 11.1 fF | Cw_bl, Cw_blb 6 fF (now in the top) |
| RBL | 52.35 um of metal 2 | 13.3 fF | 11.0 fF | Cw_rbl 6 fF (now in the top) |
| PCH_B | 95.2 um of metal 3 (the array's part) | 36.1 fF | 2.07 fF a tile | Cw_pchb 15 fF (top; array and 4 muxes) |
| EN_B[k] | 95.2 um of metal 3 | 25.9 (EN_B[1]) to 31.9 fF (EN_B[0], the trickle finger's) | 1.4-1.8 fF a tile | Cw_enb 20 fF (top) |
| VVDD (a column) | two metal-2 lines of 58.15 um and a metal-1 strap in each cell | 31.3 fF; replica column 48.8 fF | 29.5 fF; replica 46.2 fF | Cw_vvdd 8 fF (dropped, see above) |

The estimates are low by about 2x on the word lines, bit lines and PCH_B and 4x on VVDD. When
the extracted tiles join the macro runs, the top's Cw_bl, Cw_blb and Cw_rbl go (the tiles carry
their own), Cw_wl, Cw_pchb (its array part) and Cw_enb go too (the 17 tiles' extractions add up
to the array's, within 5% on WL and PCH_B), and Cw_rwl stays at about 12 fF for the metal-3 run
along the bottom edge, which lies in array.tcl and in no tile.

## Failures met, causes and fixes

- **Two header fingers shorted (LVS: "the ports EN_B[3] and EN_B[0] are shorted").** The
  trickle finger's gate was painted as one rectangle reaching out to its contact, 2 um tall, and
  it swallowed MH3's gate beside it; Magic's DRC saw one poly shape and said nothing. Fix: each
  gate covers its strip only, and a poly bridge at the contact's height joins the contact.
- **A fix that did not show.** After the header was mended, LVS still found the short: `make`
  ran Magic in `build/layout/`, where the previous build's header.mag lay, and `load header
  -force` read it back, so the new paint went on top of the old. Fix: one Magic session draws
  every cell into an emptied `build/layout/` (`make layout`).
- **The tile became a child of its parts ("circular structure").** The part scripts set the Tcl
  variable `cell`, which col_tile.tcl also used for its own name, so the tile loaded "clamp".
  Fix: the tile's name is `tile`.
- **Supplies joined only through the wells (LVS: "reaches the rest of its net only through the
  well or substrate").** Each bit cell's VSS and VDD rails run across the array but not along
  the column, and the clamp's VDD rail touched the rest only through the n-well. Fix: metal-4
  straps, VSS and VDD, one each side of the axis in the gaps between the BL and VVDD lines, with
  a via stack on every rail (cells, precharge, header, clamp).
- **DRC on the straps.** The 0.38 um square metal-3 landing was under the 0.24 um2 minimum area,
  and the precharge's and header's VDD landings stood 0.24 um apart. Fix: 0.7 x 0.36 um
  landings, and the two VDD landings joined into one piece.
- **Header DRC, first draw.** Magic's via2 is drawn 0.28 um (cut and metal-2 enclosure), so
  metal-3 lines of 0.3 um did not enclose it by 0.065 um: the EN_B lines are 0.34 um on a
  0.65 um pitch. The n-well tap sat 0.1 um from a strip's diffusion (0.27 um needed), and gate
  contacts sat closer than 0.235 um to their diffusion. Fix: the strips and contacts placed
  afresh (header.tcl's table).
- **The first tile bench read nothing at ss, -40 C.** The operating point leaves the cells at
  mid-supply (both storage nodes 0.64 V), and the long-L precharge (0.42/1, DR-13) had brought a
  fully discharged BL back only to 0.66-0.73 V within the bench's 2 ns window. Fix (bench): all
  16 cells are written first, and the precharge gets 10 ns, about what a 20 ns cycle leaves it.
  The 2 ns case stays worth a look when the macro's cycle is cut: at ss, -40 C the precharge
  does not recover a full-swing bit line in 2 ns.
- **Finding, not a layout fault: the precharge lifts the pair above VDD.** When PCH_B rises,
  the long-L precharge's channel charge lands on the now floating lines: both bit lines sit
  about 130 mV above VDD at tt (90 mV at ss) when the word line rises, both alike, and RBL
  150-180 mV above it (extracted 153 mV at tt; the schematic replica column gives 182 mV, so the
  drawing does not cause it). The drains' junctions to the n-well on VDD bound it. The read is
  differential and unhurt; the replica starts higher than the array's bit lines, so it trips a
  few picoseconds later than it would from VDD.

## Not done

- (Done since: the extracted tiles now stand in every macro run; docs/design-notes.md, "The
  extracted tiles in the macro runs".)
- No array-level LVS (the array is not a signoff cell); its extraction serves the capacitance
  figures only. The column mux, sense amplifiers, decoder and control are not drawn.
- Parasitic resistance is not extracted (`parasitics = "c"`): the word line's 95 um of metal 3
  and the 4.4 um of poly in each cell are not in the figures above.
