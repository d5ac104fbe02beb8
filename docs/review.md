# suksleep: review table

Each finding of the design review (DR-1 to DR-21; of the built macro, DR-24, DR-26 and DR-28),
the test or run that covers it in this project, and its result at typical. Results name their
run. "CI run" is `bash .ci/run` on a clean clone of commit fb66034 (README.md, Results: 68.3
minutes, every row judged at its corners; the macro benches on the extracted column tiles, the
cell, model and sense-amplifier benches on the schematic). "Earlier CI runs" are the same on
0584f37 (58.9 minutes), 7d28023 (66.4 minutes), before the model and the hand-kept periphery
schematics, c8f1527 (61.5 minutes), before the cells were held by switches in the macro benches'
operating point, and 53fe61a (58.6 minutes, every figure as in the CI run), before the function
bench resolved each read's sensing. "First CI run" is the same on commit 0b645ac, before the
tiles were drawn (schematic).

| DR | finding | test or run here | result at typical |
|---|---|---|---|
| DR-1 | row address reached the decoder unregistered | ctrl registers A[5:0], D, WE and CE AND READY (cells/ctrl.sch); benches/lib/drive.ngs changes A, D, CE, WE 0.3 ns after each rising edge in the function and access benches | function patterns 1, 2, 3, 5 at tt: 0 of 256 bits wrong each; pattern 4: 0 of 528 (CI run) |
| DR-2 | replica did not track the far word line | RWL from the decoder's always-selected dummy row (row_decoder), replica_col at the far end, replica storage tied (replica_cell), unused replica word lines on VSS; project row access_bl_diff (far bit-line difference at SAE >= 120 mV, every corner) | row_decoder bench tt: RWL lags the far WL by 9-10 ps (first CI run); access_bl_diff 802 mV at tt, least 547 mV at fs, every corner met (CI run) |
| DR-3 | SAE and read mux acted on writes; sense lines never precharged | SAE = TRIP AND RD, read mux on CS AND RDEN, RDEN off on writes, SBL precharge on PCH_B (colmux_wd); access bench reads the opposite word first so Q toggles both ways, and reads after a write in the same column (project row access_errors) | access_errors 0 at every corner and at ss 125 C (CI run); a private tt run showed SAE fired on writes while the WE register was shorted to its pin (fixed, docs/design-notes.md) |
| DR-4 | replica bit line crossed into a VDD gate in sleep | ctrl on VDDP, held reset while QEN = 0, so its outputs rest low; iso clamps WL, RWL, PCH_B and CS; standby bench | standby at ff, 125 C: 0.1447 uA in all, of which periphery 0.0004 uA (CI run, split of DR-18) |
| DR-5 | transient sleeps never reached the clamped supply | function pattern 4, standby and wake start from the DC sleep operating point, solved with the cells held in a checkerboard (benches/sleep_checkerboard.spice); READY on the falling edge; read-ready is analog (wake bench) | wake tt: VVDD at wake start 1.5072 V, the clamped level; fast-wake read-ready 3.75 ns at tt, 6.2 ns at ss (CI run). The operating point is judged at the start of each macro bench's transient (benches/lib/sleep_op.ngs) and is found at every corner, -40 C included (DR-16) |
| DR-6 | the hold operating point at cold was the simulator's | hold bench: gmin 1e-15 checked against 1e-14 (project row hold_gmin); each cell's low node held by .ic through gmin then source stepping; min abs(Q - QB) (project row hold_qqb); a run whose log says "Transient op" fails in suksleep/measure.py; butterfly from 1 ms ramps | CI run (extracted tile), 200 samples at every corner and both ends: no fall-back; hold_qqb 0.99999 or more everywhere; hsnm mean - 5 sigma 399.8 / 521.1 mV at tt (-40 / 125 C), least 305.5 mV (sf, -40 C). hold_gmin missed at -40 C (51.1 to 55.8 mV at tt against 5 mV; listed in signoff/pending) |
| DR-7 | write driver on through precharge | WEN = WLEN AND WE (ctrl); power bench; function pattern 1 | active_ua 121.8 uA at tt on the extracted tiles (CI run; 103.3 uA on the schematic, first CI run) |
| DR-8 | CI needed 300 to 500 core-minutes | bench costs in docs/design-notes.md; KLU with bypass in the macro benches; the sleep operating point solved once in each bench's own transient; hold butterflies from ramps (6 s a sample instead of up to 100 s); the planted fault aims at the standby row (ff only) | CI run: 68.3 minutes, about 470 core-minutes of simulation from the runs' times (function 290, hold 59, access 28, power 26, wake 22, model about 21, cell 18), function runs 13.5 to 24.6 minutes; earlier CI runs 58.9, 66.4, 61.5 and 58.6 minutes (the last on 53fe61a: 390 core-minutes, function runs 11.4 to 20.5 minutes). DR-8's 240 core-minutes and 15 minutes a run are not met (signoff/pending: ci_budget) |
| DR-9 | mismatch taken as 20 mV | bit cell at L = 0.30 (sigma(Vt) about 26 mV); cell bench rows rsnm_*, wm_* with 200 fixed-seed samples at every corner | CI run, 200 samples: RSNM mean - 5 sigma 318.5 mV at tt (least 252.9 mV at sf); write margin mean - 5 sigma 644.8 mV at tt (least 428.7 mV at fs). The margin-and-yield model (suksleep/model.py, sigma(Vth) from the kit's expression for each device: 25.5 mV pass gate, 12.4 mV pull-down, 16.5 mV pull-up) gives read mean - 5 sigma 319.6 mV at tt (least 253.8 mV at sf); model_rsnm_error -0.475 to -0.620 mV at the five corners (limit 10 mV) |
| DR-10 | periphery alone leaked 1.6 to 2.5 uA | per_hdr, opened in sleep; always-on are wake_seq, hdr_drv, iso; standby bench | standby 0.1447 uA at ff, 125 C (CI run); planted fault tests/faults/per_hdr_gate_vss.patch (periphery header left on): the faulted standby run read 861 uA in an earlier CI run (the header against sleep_hold's VDDP pull-down), caught by standby_ua (CI run) |
| DR-11 | soft wake's 40% not reachable with equal fingers | trickle finger 0.42/2 (1/48 of fingers 1-3), driven by a long-L inverter (hdr_drv: closing edge 2.87 ns at sf, the least; row hdr_trickle_close); the periphery header closes through an 8/1 trickle device first and its main device a stage later (per_hdr), the main device on its own line closing over 1.25 to 2.9 ns (DR-26); wake bench at every corner | wake: 18.6 % tt, 24.1 % ss, 21.8 % ff, 24.5 % sf, 17.6 % fs (signoff sim; the CI run before DR-26's driver: 23.4, 27.2, 25.1, 29.5, 21.1 %) |
| DR-12 | READY raced ctrl's registers; a stopped clock left headers closed | READY from a falling-edge flop; QEN falls at the edge that opens the headers; function pattern 4 reads and writes on a SLEEP edge; the sequencer bench checks clock stop after the second edge | seq_bench: 0 failures, 0 unknown outputs (Icarus, Verilator, gate level); pattern 4 at tt: the write on the SLEEP edge read back right, 0 of 528 bits wrong (CI run) |
| DR-13 | header sized for the precharge surge broke standby | precharge at L = 1 um; header fingers 1-3 0.6/0.18 (1.8 um a column); project row access_vvdd_wl (VVDD within 20 mV at WL rise) | header_droop_mv 44.0 mV at tt (54.8 ff); access_vvdd_wl 0 mV at every corner (CI run) |
| DR-14 | the sense amplifier decided before SAE and raced when it fired | gate-input StrongARM with reset tail and internal nodes, delayed footer, equal output loads (cells/sense_amp.sch); sense_amp bench: least input resolved right, both signs, reltol 1e-3 and 2e-3, PCH_B's rise 200 ps before to 200 ps after SAE, offset with mismatch off (project row sense_amp_least_input, at most 10 mV); access bench counts reads whose DO moved before SAE (project row access_do_before_sae, 0) | sense_amp tt: least input 0.5 mV in every case, offset 0.06 mV (23.7 mV before), SAE to DO 0.33 / 0.47 ns; access_do_before_sae 0 of 3 at tt (signoff sim); CI run: least input 0.5 mV at tt, 3 mV at ss; access_do_before_sae 0 at every corner |
| DR-15 | 300 mV of bit-line swing cannot be had with 16 rows | the large swing is the design point; the access bench reports the far pair's swing at the word line's fall (far_swing_wl_fall_mv); access_bl_diff keeps SAE late enough for the slowest far cell | far pair's swing at WL's fall 1,543 mV at tt, extracted tiles (signoff sim); access_bl_diff 802 mV at tt (signoff sim) |
| DR-16 | the gated periphery had no DC state in sleep; no figure at -40 C | bisection at ss, -40 C (docs/notes-sleep.md); cells/sleep_hold.sch holds VDDP and the sense lines at 0 on ENP_B; ctrl, dffr and the write driver's n-wells on VDDP; dynamic gmin stepping with gminfactor 2 (docs/design-notes.md); function, access, wake and standby at every corner, -40 C included | CI run: access_ns 2.845 ns at ss, -40 C on the extracted tiles; function (patterns 1 and 4), access and wake give figures at ss and sf, -40 C, every one met |
| DR-17 | CI near its hard limit | where a function cycle's time goes (docs/design-notes.md); function bench at reltol 2e-3 and TMAX 2 ns once DR-14 held, checked at tt and fs (pattern 1, both settings, same bits); the other macro benches keep their tolerance (their figures moved 0.2 % at 2e-3 but a longer TMAX moved the wake peak 13 %) | function pattern 1 at tt: 787 s against 1,083 s, the same 64 words read (signoff sim); trtol 20 read 22 words of 64 wrong (rejected, docs/design-notes.md); the macro benches' operating point 57 s to 4.6 s with the cells held by switches instead of `.ic` (same point); the address check split into patterns 5 and 6 (97 cycles each), which started last and ran alone; CI run on 53fe61a 58.6 minutes, within DR-17's 60. Looser settings tried for the function bench read a word wrong with the read decided in one or two 200-300 ps steps: chgtol 1e-15 and reltol 3e-3 now resolve the sensing window (17 points in 1 ns, at most 77 ps apart; as dear as the former settings in a 17-cycle trial, docs/design-notes.md); CI run 68.3 minutes with them, function runs 13.5 to 24.6 minutes, over DR-17's 60 (listed: ci_budget), though the unchanged access, wake and power runs also took about a fifth longer than on 53fe61a |
| DR-18 | the standby bench promised a split it never printed | standby prints i_array_ua, i_peri_ua and i_aon_ua beside the total, from copies of the supply branches at the macro's own node voltages (benches/standby.spice) | ff, 125 C, extracted tiles: array 0.1065, periphery 0.0004, always-on 0.0378, total 0.1447 uA (CI run); the always-on share moves by several nA between solutions of the same circuit (0.1524 uA on c8f1527, 0.1436 uA before the periphery schematics' node order changed, docs/design-notes.md) |
| DR-19 | schematics written by scripts | the tile's cells (bitcell, precharge, header, clamp, replica_cell, col_tile, replica_col) are hand-kept schematics, compared by LVS with the drawn tiles (signoff/tiles.toml); scripts/draw_array.py is gone. ctrl, dffr, row_decoder and the top are hand-kept hierarchical schematics from the gate cells inv, inv_drv, nand2, nand3, nor2 (sizes per instance, with reasons); the scripts that wrote them are gone; the flattened netlists equal the former device for device and net for net (docs/notes-schematics.md) | tiles.toml: DRC and LVS clean on col_tile and replica_col, the planted layout fault caught (CI run); ctrl and row_decoder rebuilt: function at tt, pattern 1, the same 64 words read, access at tt 1.9333 against 1.9334 ns (signoff sim before and after, docs/notes-schematics.md) |
| DR-20 | the main job showed nothing for 18 minutes | the function bench resumes in stretches of eight cycles and prints progress and each word written and read back; scripts/main.sh follows the log (`make main`) | `make main` prints "progress:" every eight cycles and each word as it goes (signoff sim of pattern 1 at tt: 64 writes and 64 reads, each on its own line, and 17 progress lines) |
| DR-21 | a failed `linearize` left the benches indexing a raw grid | benches/lib/at.ngs, cross.ngs, mean.ngs on the real time vector (tests/test_ngs.py); benches/lib/grid.ngs checks the grid where one is indexed; every bench's log is read (`suksleep.measure log`: a failed `meas`, a `linearize` that made nothing, an unset variable or a transient fall-back fails the run) | access at tt, 1.62 V, 125 C (the case), extracted tiles: t_access_ns 2.332 ns (was printed as 9.55 ns on the raw grid; the first cut's Q crossed at 2.06 / 1.92 ns, and the new sense amplifier adds about 0.2 ns), 0 errors, sleep point accepted at the first try (signoff sim) |
| DR-26 | the header driver was benched on another circuit than the macro's | hdr_drv bench wired and loaded as the top (17 header cells, the tiles' extracted header-line wire, per_hdr, sleep_hold, iso); the main periphery header on a line of its own (hdr_drv: ENPM_B, two stages from EN_B[1]) that closes it over 1 to 3 ns; rows hdr_* on every line's edges at every corner; wake bench before and after | fingers 0.082 to 0.156 ns, ENPM_B 1.25 to 2.93 ns (hdr_drv, every corner); wake 18.6 % tt, fast-wake ready 6.1 ns at ss against 6.2 before (signoff sim; docs/design-notes.md: a 150 ps ENPM_B put soft wake at 40 to 50 %) |
| DR-24 | the read margin's worst point was run by no row | project rows rsnm_mean_sf_hot, rsnm_sigma_sf_hot and goal rsnm_m5s_sf_hot_mv (sf, 1.62 V, 125 C, 200 samples, the cell rows' seeds); the crossing ff, 1.62 V, 125 C added to crossings/crossings.toml; the write-time comment of colmux_wd now names fs, the write's slowest corner | read SNM mean - 5 sigma 225.7 mV at sf, 125 C (mean 273.2, sigma 9.49 mV; signoff sim), against 252.9 mV at the locked sf, -40 C; crossing results in docs/crossings.md |
| DR-28 | the sense amplifier's offset was never simulated with mismatch | sa_offset bench: seven reads in one transient, bisection on the flip point to 1 mV; rows sa_offset_sigma (at most 20 mV), sa_offset_mean (reported), sa_offset_reads, 200 samples at tt and sf; the latch NMOS widened from 1/0.15 to 4/0.15 (its mismatch reached the input whole) | sigma 12.6 mV at tt (35.1 mV with the first cut's latch), 9.97 mV at sf; means 0.67 and 0.44 mV (signoff sim; docs/notes-sense.md) |
