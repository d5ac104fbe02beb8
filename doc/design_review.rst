Design review
=============

Every case that the reviews found, in the plan (DR-1 to DR-13), in the first cut (DR-14 to
DR-21), in the built macro (DR-22 to DR-31), in the aged macro and CI's cost (DR-32 to DR-35)
and in the documents (DR-45; DR-36 to DR-44 belong to parts not built yet, eol_read_path and
macro_layout in signoff/pending), and the cases of a second review of the plan that the design
already held. Severity: high where the macro could fail, or a binding row could be wrong or go
unmeasured; medium where a figure, a check or a cost was wrong; low where a report or a document
fell short; held where the design already met the case. The figures of the runs named here are
in README.md (the last CI run) and docs/design-notes.md; what is still open is in
signoff/pending.

.. list-table::
   :header-rows: 1
   :widths: 5 27 7 33 28

   * - Case
     - Failing case
     - Severity
     - Fix, or the reason for none
     - Test or run
   * - DR-1
     - A changes 0.3 ns after CLK and moves the word line mid-pulse; a write lands in another word
     - high
     - ctrl registers A[5:0], D, WE and CE
     - Function and access benches change A, D, CE and WE 0.3 ns after each edge
   * - DR-2
     - RWL rose with WLEN, skipping the decoder and word line: 40 to 60 mV on the far pair at SAE
     - high
     - RWL from an always-selected dummy decoder row; replica at the far end, storage tied
     - access_bl_diff (at least 120 mV, every corner)
   * - DR-3
     - SAE and the read mux acted on writes; the sense lines were never precharged
     - high
     - SAE on reads only; read mux on CS and RDEN; sense-line precharge on PCH_B
     - Access bench (Q both ways, a read after a write, access_errors); function pattern 1
   * - DR-4
     - RBL at the clamped level reached a VDD gate in sleep: crowbar current, a threshold crossing cold
     - medium
     - ctrl on VDDP, held reset while QEN is low; iso clamps the array's controls
     - Standby bench, the periphery's share
   * - DR-5
     - Transient sleeps never reached the clamped supply; READY a whole cycle after the wake
     - high
     - Pattern 4, standby and wake start from the DC sleep point; READY on the falling edge; read-ready judged on the analog nodes
     - Function pattern 4; wake bench (vvdd_start_v, t_ready_fast_ns)
   * - DR-6
     - The cold hold operating point rested on gmin, could be metastable, or fell back silently
     - medium
     - gmin 1e-15 checked at 1e-14; cells held while the point is solved; a fall-back voids the run
     - hold_qqb; hold_gmin (its own bench at tt since DR-32), missed at -40 C (open: the leakage there is below gmin's)
   * - DR-7
     - The write driver stayed on through precharge: 3 to 4 pJ a write, a bit line left low
     - high
     - WEN = WLEN AND WE, the self-timed pulse
     - active_ua; function pattern 1
   * - DR-8
     - CI needed 300 to 500 core-minutes
     - medium
     - Pattern 4 from an operating point; KLU with bypass; faults aimed at short rows
     - Bench costs in docs/design-notes.md; DR-22
   * - DR-9
     - Mismatch taken as 20 mV where the kit gives 56 mV at minimum size
     - high
     - Cell at L = 0.30; the model takes the kit's own expression
     - rsnm, wm and hsnm rows, 200 samples at every corner; model_rsnm_mean_* and goals model_rsnm_error_*_mv
   * - DR-10
     - The periphery alone leaked 1.6 to 2.5 uA at ff, 125 C
     - high
     - The periphery behind its own header, opened in sleep
     - standby_ua; planted fault per_hdr_gate_vss
   * - DR-11
     - Soft wake's 40 % could not be met with equal fingers
     - high
     - A long-L trickle finger of 1/48 of the header, closed over a nanosecond or more
     - wake_ratio_pct at every corner; hdr_trickle_close
   * - DR-12
     - READY raced ctrl's registers; a clock stopped after SLEEP left the headers closed
     - high
     - READY on the falling edge; the clock may stop from the second edge after SLEEP
     - Function pattern 4 (SLEEP-edge read and write); the sequencer's bench
   * - DR-13
     - A header sized for the precharge surge broke standby
     - medium
     - Long-L precharge; the header sized for VVDD at the word line's rise
     - access_vvdd_wl; the standby bench's array share
   * - DR-14
     - The sense amplifier decided before SAE and raced when it fired
     - high
     - Isolation before the tail fires, reset before each read, output latch after SAE, equal loads
     - sense_amp_least_input; access_do_before_sae
   * - DR-15
     - 300 mV of bit-line swing cannot be had with 16 rows
     - medium
     - The full swing is the design point; the replica still times SAE for the slowest far cell
     - far_swing_wl_fall_mv (reported); access_bl_diff
   * - DR-16
     - The gated periphery had no DC level in sleep; no figure at -40 C
     - high
     - sleep_hold pulls VDDP and the sense lines low; periphery n-wells on VDDP; gmin stepping by 2
     - Every macro bench at -40 C; access_ns at ss, -40 C
   * - DR-17
     - CI near its hard limit; a read decided by the time step
     - medium
     - Function rows first; the sleep point held by switches; each read's sensing resolved
     - Bench costs in docs/design-notes.md; function_sense_points
   * - DR-18
     - The standby bench promised a split it never printed
     - low
     - The array, periphery and always-on currents printed beside the total
     - Standby bench
   * - DR-19
     - Schematics written by scripts; ctrl a flat grid of transistors
     - low
     - Hand-kept schematics, ctrl and row_decoder from gate cells; the writers removed
     - LVS of the drawn tiles (tiles.toml); function and access at tt before and after
   * - DR-20
     - The main job showed nothing for 18 minutes
     - low
     - Progress and every word printed as the run goes
     - make main
   * - DR-21
     - A failed linearize left the benches indexing a raw grid (9.55 ns printed for 2.06 ns)
     - medium
     - Measures on the real time vector; the grid checked where one is indexed; the log read
     - tests/test_ngs.py; the access bench at tt, 1.62 V, 125 C
   * - DR-22
     - CI did not fit a machine half as fast: three function runs cut by their time-out
     - high
     - The address check folded into pattern 4; the function bench at trtol 14 with corners through each access; access, power and wake without the 50 ps cap; time-outs for a machine twice as slow
     - The CI run, with each bench's core-minutes (docs/design-notes.md); ci_budget in signoff/pending until the CI run on 90c5edf met the budget (DR-32; again on a8bf518), and again since the run on e4acdeb (about 60.7 minutes scaled)
   * - DR-23
     - Pattern 4's reads after a mode change expected 0000, so a lost access passed
     - high
     - Pattern 4 holds the address pattern; every such read expects a word other than 0000 and other than the one before it
     - Pattern 4 at every corner; the run with qen = ready (outside CI) fails
   * - DR-24
     - The read margin's worst point (sf, 125 C) was run by no row
     - medium
     - Project rows there; the crossing ff, 1.62 V, 125 C; the texts on the write and clamp corners corrected
     - rsnm_mean_sf_hot, rsnm_sigma_sf_hot and their goal; docs/crossings.md
   * - DR-25
     - The aged read SNM was taken for data that toggles; calibration words never do
     - medium
     - aged_rsnm_m5s takes static data (the pull-up on the 1 side, the pull-down on the 0 side), with the toggled case beside it; sensitivities of the aged cell from its own runs
     - aged_rsnm_m5s, aged_toggled_rsnm_m5s; aged_rsnm_mc_mean against aged_rsnm_model_mean (goal aged_model_error_mv, 200 samples at ss); aging_eol_rsnm_m5s
   * - DR-26
     - The header driver was benched on another circuit than the macro's
     - medium
     - The main periphery header on a line of its own; the hdr_drv bench wired and loaded as the top
     - The hdr_* edge rows at every corner; fast_wake_ready_ns
   * - DR-27
     - A pending 'tool:' row that was no tool fault
     - low
     - The row removed; README says what each figure holds extracted
     - README
   * - DR-28
     - VVDD's drop printed 0 always; the sense amplifier's offset never run with mismatch; the yield combined nothing; RWL's load lighter than a word line's
     - low
     - The drop signed; an offset bench with mismatch, and the latch NMOS widened from 1/0.15 to 4/0.15 (35 mV of offset sigma before); the yield of the 256 array cells with read, write and hold combined (union bound). Open: RWL's load
     - access_vvdd_wl; sa_offset_sigma; model_yield256 and docs/aging.md; signoff/pending
   * - DR-29
     - The drift law counted the acceleration twice
     - medium
     - dVth = D t_eq^n, AF the drift's acceleration at a fixed time (suksleep/aging.py)
     - tests/test_aging.py: 110 and 125 mV at the reference, 110 AF for a phase of known AF (55.42 mV at 1.8 V, 85 C), a split phase unchanged
   * - DR-30
     - The sleep stress was taken at 1.62 V whatever the supply
     - medium
     - Each phase names its VDD; a sleep phase's stress is the clamped VVDD of a hold operating point at that VDD and temperature
     - The aging bench prints each phase's stress voltage (phaseN_stress_v); docs/aging.md
   * - DR-31
     - A drawn gate cell would stand in for every size of it
     - medium
     - row_decoder to be drawn as one flat leaf; not drawn yet
     - signoff/pending
   * - DR-32
     - The 45-minute budget was out of reach, and the model bench repeated the cell bench's Monte Carlo
     - medium
     - Budget 60 minutes on a machine where the tt pattern-1 run takes 20; the model's agreement is a goal a corner on the cell bench's rsnm_mean_* and the model bench draws samples at ss only (aged check); hold_gmin on its own short bench at tt; the drawn configurations run beside the models one
     - The CI run's time and each bench's core-minutes (docs/design-notes.md); model_rsnm_mean_* with goals model_rsnm_error_*_mv
   * - DR-33
     - function_sense_points counted the guard's own points and missed the read's decision at ss
     - medium
     - Each read's window anchored on its own SAE (to 0.6 ns after, or to Q's crossing if later); the longest step there bounded; the guard to 3.05 ns, past Q at ss, and through every change of SLEEP (a time step at the fast wake had flipped a sequencer flop)
     - function_sense_points (at least 10) and function_sense_step_ps (at most 120 ps) at every corner; the guard's spacing doubled in a copy: 8 points at ss (docs/design-notes.md)
   * - DR-34
     - No transistor-level write checked the order of the data bits
     - high
     - Pattern 4 writes 0001, 0010, 0100 and 1000 over four words and reads them back at once and after two sleeps, at every corner
     - Planted fault di_reversed (DI reversed at the top), caught by function_address at tt
   * - DR-35
     - Nothing judged when VDDP was back after the header rewire
     - medium
     - t_vddp_up_ns measured to VDD - 20 mV (it was 90 % of VDD), bounded at 9 ns: READY's half cycle at 50 MHz less 1 ns for a 45 % clock-high phase; the wake bench counts VDDP among its ready nodes until READY's falling edge
     - hdr_vddp_up and wake_vddp_ready at every corner; fast_wake_ready_ns
   * - DR-45
     - No document said the inputs' levels while asleep
     - low
     - Datasheet and README: A, D, WE and CE low while asleep; a high A, D or WE feeds VDDP through ctrl's registers
     - None: the standby bench holds them low
   * - Read on the SLEEP edge
     - A read taken on the SLEEP edge must still be on Q at the next edge, after READY falls
     - held
     - None needed: QEN falls only at the edge that opens the headers
     - Function pattern 4 (word 5 on the SLEEP edge)
   * - Read mux in sleep
     - A PMOS read mux driven from VDDP would conduct from the bit lines in sleep
     - held
     - None needed: its gates run on VDD and iso clamps CS low
     - colmux_wd bench (sleep leakage); the hold bench's sleeping colmux_wd
   * - Soft wake from the clamped supply
     - A soft wake right after a transient sleep starts near VDD and proves no retention
     - held
     - None needed: pattern 4 runs its soft wake from the DC sleep point
     - Function pattern 4, second transient
   * - Swapped data bits and aliased addresses
     - Checkerboard, all ones and all zeros cannot tell DO[0] from DO[2], nor row 1 from row 3
     - held on the read side
     - Pattern 4's stored words differ across rows, columns and bits; the write side was not held (DR-34)
     - Pattern 4 at every corner; row_decoder_one_hot; ctrl_cs_one_hot, ctrl_registers, ctrl_write_column
