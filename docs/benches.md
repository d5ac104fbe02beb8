# suksleep: the benches

The macro benches simulate the whole macro at transistor level, with the column tiles and the
replica column extracted from their layout. Each one includes benches/lib/macro.spice: the
supply comes through the package (R = 2 ohm, L = 2 nH, C = 20 pF, Q = 5), every input comes
from the bench's own supply through 50 ohm with 100 ps edges and changes 0.3 ns after a rising
clock edge, and each Q bit drives 10 fF. The clock runs at 50 MHz. Each bench starts from the
DC sleep operating point with the cells held in a stored pattern (benches/sleep_checkerboard.spice,
or benches/sleep_address.spice for function pattern 4), which benches/lib/sleep_op.ngs judges
before the transient goes on. Every figure is read on the transient's own time points.

## Function

| pattern | what it does |
|---|---|
| 1 | fast wake, write a checkerboard to all 64 words (word w is 1111 where row + column is odd), read all 64 back |
| 2, 3 | the same with all ones and all zeros |
| 4 | from the sleep point holding the address pattern (word A is A[5:2] xor A[1:0] xor 1010): fast wake, a read of word 0, the one-hot words 0001, 0010, 0100 and 1000 written over words 0, 5, 10 and 15, and read all; a read on a SLEEP edge; a write of 0110 over word 9 on a SLEEP edge, a short sleep, a fast wake and the reads of words 9, 8, 10, 0, 5 and 15; then a second transient from the sleep point: soft wake and read all |

A read in cycle n is sampled 0.25 ns before the next rising edge, as a user's register with
0.25 ns of setup time takes it. Every read that follows a mode change expects a word other than
0000 and other than the word read before it, so that a lost access (Q at 0000) or one never
made (Q unchanged) reads wrong. No exchange or reversal of the data bits maps pattern 4's
one-hot words onto themselves, so its writes check the bits' order from D to the columns.

The transient runs in stretches of eight cycles; after each, the words written and read in it
are printed and each read's sensing window is measured (benches/lib/window.ngs): from the read's
own SAE rise through VDD / 2 to 0.6 ns after it, or to Q's last crossing of VDD / 2 if that is
later. A run stops at the end of the stretch that read a bit wrong, since that bit fails every
row of the run. The guard (benches/lib/guard.ngs) puts breakpoints 250 ps apart from 0.8 to
3.05 ns after the edge of every access and of every cycle from a change of SLEEP to four after
it.

| figure | meaning |
|---|---|
| errors | bits read wrong |
| reads, bits | words and bits compared |
| sense_points | the fewest time points in any read's sensing window (0 for a read whose SAE did not rise) |
| sense_step_ps | the longest stretch of any read's sensing window with no time point inside (each step clipped to the window) |
| sense_no_sae | reads whose SAE did not rise through VDD / 2 within half a cycle |

## Access

The far row (15) and the far column (bit 3's column 15, beside the replica at the far end of
the word lines): fast wake, write word 63 = 1111 and word 0 = 0000, read word 0, read word 63
(Q rises), write word 63 = 0000, read word 63 (Q falls).

| figure | meaning |
|---|---|
| t_access_ns | CLK's rising 50 % to the last Q bit's 50 %, the worse of the rise and the fall |
| bl_diff_mv | the far column's bit-line difference at SAE's rise, the smaller of the two reads of row 15 |
| vvdd_wl_drop_mv | die VDD less the far column's VVDD as word line 15 crosses 50 %, the largest of the four accesses to row 15, signed: negative where VVDD stands above the die's VDD |
| do_before_sae | reads in which a sense amplifier's DO moved more than VDD / 10 between the clock edge and SAE's rise |
| far_swing_wl_fall_mv | the far pair's difference as word line 15 falls, the smaller of the two reads of row 15 |
| wl_high_ns | word line 15's longest time between its 50 % crossings in those reads (the pass gates' stress duty in the aging mode) |
| errors, reads | words read wrong, of reads |

## Power

Fast wake, then ten cycles of writes (odd) and reads (even) across rows, columns and data
(0101 and 1010, so that every address and data bit changes). The window runs from the rising
edge of cycle 1 to that of cycle 11, after the wake's charge has arrived.

| figure | meaning |
|---|---|
| i_supply_ua | the mean current from the bench's source over the window |
| droop_mv | the deepest any column's VVDD falls below the die's VDD in the window |
| points | the time points inside the window |

## Wake

Two transients from the sleep point holding a checkerboard: a fast wake (FAST = 1, every finger
at the first rising edge) and a soft wake (FAST = 0: the periphery and the trickle finger, then
fingers 1, 2 and 3 on successive edges). No access.

| figure | meaning |
|---|---|
| peak_fast_ma, peak_soft_ma | the largest supply current through the package inductor from the wake's edge to the end of the run |
| peak_ratio_pct | the soft wake's peak over the fast wake's |
| t_ready_fast_ns | from the fast wake's closing edge until every judged node stays within 20 mV of the die's VDD: every column's VVDD, the replica's, RBL and every bit line over the whole run, and VDDP until the falling edge that raises READY (after it, ctrl's clock edges dip VDDP about 20 mV for 50 ps); 999 when VDDP is still away at that edge |
| t_ready_vvdd_ns, t_ready_bl_ns, t_ready_vddp_ns | the same, for the 17 VVDDs, for the 32 bit lines and RBL, and for VDDP alone |
| t_en1_ns, t_ready_out_ns | EN[1]'s and READY's 50 % rises after the wake's edge (EN[1] is the hdr_drv bench's time origin) |
| vvdd_start_v | the far column's VVDD at the wake's start, beside the hold bench's clamped level |
| nodes_ready | the nodes judged for t_ready_fast_ns (51) |

## Standby

The macro asleep with the clock stopped; means over 20 to 60 ns of a transient. The figures
are in the deck's own header: the supply current and its split into the array, the periphery
and the always-on cells.

## Hold and hold_gmin

One column tile asleep (benches/lib/hold_tile.spice): headers and the periphery header open,
word lines and PCH_B at 0, the sleeping colmux_wd on its bit lines, every cell held by .ic while
a 20 ps transient at gmin 1e-15 solves the point (gmin stepping, then source stepping). The hold
bench then sets one more bit cell's supply and bit lines to the clamped VVDD and ramps its
butterfly; hold_gmin solves the same point again at gmin 1e-14 and has no such cell. Both read
run.log for a transient-op fall-back (suksleep.measure).

| figure | meaning |
|---|---|
| vvdd_clamp_v | hold: the tile's VVDD asleep at gmin 1e-15 |
| min_qqb_ratio | hold: the least abs(Q - QB) over the tile's 16 cells, over VVDD_clamp |
| cell_leak_na, leak_qqb_ratio | hold: the extra cell's leakage at VVDD_clamp (VVDD pin and both bit lines), and its abs(Q - QB) over its supply |
| hsnm_mv, hsnm_points | hold: that cell's hold SNM (the smaller lobe) at VVDD_clamp, and the points compared |
| vvdd_clamp_v, vvdd_clamp_g14_v | hold_gmin: VVDD_clamp at gmin 1e-15 and at 1e-14 |
| gmin_shift_mv | hold_gmin: how far VVDD_clamp moved between them |
| min_qqb_ratio, min_qqb_g14_ratio | hold_gmin: the least abs(Q - QB) over VVDD_clamp at each gmin (near 1: both points hold every cell) |
| log_lines_checked | hold_gmin: run.log lines read |

## Block benches

Each block bench drives one block from {vdd} through 50 ohm with 100 ps edges and loads it with
its next stages.

### ctrl

ctrl drives the row decoder (RA, WLEN; its RWL comes back into ctrl), four colmux_wd (CS, RDEN,
WEN, DI, PCH_B) with a precharged pair of bit lines on each mux input, and four sense amplifiers
(SAE, RST_B). VDDP is the supply itself. RBL is held high, so no read trips the replica and
each pulse lasts until the delayed clock falls. QEN and READY rise at 5 ns and release the
registers from reset. Eight accesses follow (four reads, four writes of 0101, 1010, 0011 and
1100) at addresses that change every address bit. The word lines carry no array, so they rise
earlier than in the macro, and each check's window opens at the addressed word line's rise.

| figure | meaning |
|---|---|
| cs_errors, cs_checked | per cycle, a CS other than A[1:0]'s above 0.1 VDD, or A[1:0]'s below 0.9 VDD, from the word line's rise to the next clock edge; in an idle cycle any CS above 0.1 VDD; and every check that could not be made |
| bit_errors, bits_checked | RA[3:0] against A[5:2] and DI[3:0] against D, 1 ns after the word line's rise |
| line_errors, lines_checked | per access, the line a write must pull low still above 0.1 VDD, or any other of the 32 bit lines below 0.5 VDD |

### sa_offset

One transient of seven reads, 2.5 ns apart, each through a real colmux_wd with column 0
selected: PCH_B's release 0.3 ns before SAE's rise lets BL[0] - BLB[0] through the mux, SAE
stays high for 1.2 ns, and DO is read 0.8 ns after SAE's fall. The transient halts there, the
next read's input is set by bisection on the flip point between -64 and +64 mV (1 mV after
seven reads), and the run resumes, so every read starts from the amplifier's own reset. One bit
line is pulled below the supply by the input's magnitude, as a read does; a positive input
(BL[0] high) must read 1.

| figure | meaning |
|---|---|
| offset_mv | the flip point (999 or -999 where it lies outside the range) |
| reads_undecided, reads_judged | reads whose DO sat between 10 % and 90 % of the supply when judged, of reads |

### hdr_drv

EN[3:0], ENP and QEN step up at 2 ns (a fast wake: every header closes and its line falls) and
down at 22 ns (sleep entry). The lines carry what cells/suksleep.sch puts on them: the 17 column
headers on EN_B[3:0] with each drawn tile's header-line wire; per_hdr's trickle device, sleep_hold
and 5 fF of wire on ENP_B; per_hdr's main device and 5 fF on ENPM_B, with VDDP from 0 V into 1 pF
(the gated periphery, estimated); iso's clamps and 10 fF on QEN_B.

| figure | meaning |
|---|---|
| t_en0_fall_ns ... t_enpm_fall_ns | each line's closing edge, 90 % to 10 % of the supply |
| t_en1_rise_ns ... | each line's opening edge, 10 % to 90 % |
| t_vddp_up_ns | the input's 50 % to the last time VDDP rises through VDD - 20 mV |
| vddp_inrush_ma | the largest supply current |

## Model and aging

The model and aging benches are command benches (suksleep/model.py, suksleep/aging.py) on the
cell bench's circuit (benches/lib/cell_fixture.spice) with signoff's header and netlist.

The model bench's nominal run gives the read SNM, the write margin, the hold SNM at its own
column's clamped supply, and the aged read SNM for static data (the pull-up on the 1 side
|Vth| +110 mV, the pull-down on the 0 side Vth +125 mV) and for toggled data (both halves).
A mismatch sample runs none of the model: it adds the static-data shifts to its own draw and
measures that aged cell's read SNM (200 samples at ss, for aged_rsnm_mc_mean). The model's
agreement with the transistors is the goal a corner between its nominal read-SNM mean
(model_rsnm_mean_*) and the cell bench's 200-sample mean (rsnm_mean_*).

| figure | meaning |
|---|---|
| rsnm_*, wm_*, hsnm_* | the model's read SNM, write margin and hold SNM: lobes, mean, sigma, mean - 5 sigma, yield of 272 cells |
| aged_rsnm_*, aged_toggled_rsnm_* | the same for the aged cell, static and toggled data |
| yield256_combined_at_limits | the 256 array cells' yield with read, write and hold at 50, 150 and 80 mV (union bound) |
| aged_rsnm_sample_mv | a mismatch sample's only figure: its read SNM with the static shifts on its own draw (the row's corner, ss) |

The aging bench turns the mission profile (suksleep/mission_profile.toml) into each stressed
device's drift after the profile's 15 years and runs the read SNM of the cell aged by it at the
run's corner and temperature. Each sleep phase's stress comes from a hold operating point of one
column at that phase's supply and temperature.

| figure | meaning |
|---|---|
| phaseN_stress_v, phaseN_teq_s | phase N's cell supply, and its share of the stored-1 pull-up's equivalent time at 1.98 V, 125 C |
| eol_dvth_K_mv | device K's drift at the end of life, static data (eol_toggled_*: toggled) |
| eol_rsnm_mean_mv, eol_rsnm_sigma_mv, eol_rsnm_m5s_mv | the aged cell's read SNM, the devices' spread widened by the drift's trap-number term |
