# suksleep: review table

Each finding of the architecture's design review (DR-1 to DR-13), the test or run that covers
it in this project, and its result at typical. Results name their run; every figure is from
the schematic. "CI run" is `bash .ci/run` on a clean clone of commit 0b645ac (README.md,
Results), which judged every row at its corners.

| DR | finding | test or run here | result at typical |
|---|---|---|---|
| DR-1 | row address reached the decoder unregistered | ctrl registers A[5:0], D, WE and CE AND READY (cells/ctrl.sch, scripts/draw_ctrl.py); benches/lib/drive.ngs changes A, D, CE, WE 0.3 ns after each rising edge in the function and access benches | function patterns 1, 2, 3, 5 at tt: 0 of 256 bits wrong each; pattern 4: 0 of 528 (CI run) |
| DR-2 | replica did not track the far word line | RWL from the decoder's always-selected dummy row (row_decoder), replica_col at the far end, replica storage tied (replica_cell), unused replica word lines on VSS; project row access_bl_diff (far bit-line difference at SAE >= 120 mV, every corner) | row_decoder bench tt: RWL lags the far WL by 9-10 ps; access_bl_diff 815 mV at tt (least 556 mV at fs; no figure at ss and sf, -40 C) (CI run) |
| DR-3 | SAE and read mux acted on writes; sense lines never precharged | SAE = TRIP AND RD, read mux on CS AND RDEN, RDEN off on writes, SBL precharge on PCH_B (colmux_wd); access bench reads the opposite word first so Q toggles both ways, and reads after a write in the same column (project row access_errors) | access_errors 0 at tt, ff, fs and ss 125 C (CI run); a private tt run showed SAE fired on writes while the WE register was shorted to its pin (fixed, docs/design-notes.md) |
| DR-4 | replica bit line crossed into a VDD gate in sleep | ctrl on VDDP, held reset while QEN = 0, so its outputs rest low; iso clamps WL, RWL, PCH_B and CS; standby bench | standby at ff, 125 C: 0.132 uA in all (CI run). The split into periphery, array and always-on currents is not printed yet (listed in signoff/pending) |
| DR-5 | transient sleeps never reached the clamped supply | function pattern 4, standby and wake start from the DC sleep operating point, solved with the cells held in a checkerboard (benches/sleep_checkerboard.spice); READY on the falling edge; read-ready is analog (wake bench) | wake tt: VVDD at wake start 1.5126 V, the clamped level; fast-wake read-ready 3.55 ns (CI run). The operating point is judged at the start of each macro bench's transient (benches/lib/sleep_op.ngs); at -40 C none is found yet, so no macro figure there (signoff/pending: cold_sleep_op) |
| DR-6 | the hold operating point at cold was the simulator's | hold bench: gmin 1e-15 checked against 1e-14 (project row hold_gmin); each cell's low node held by .ic through gmin then source stepping; min abs(Q - QB) (project row hold_qqb); a run whose log says "Transient op" fails in suksleep/measure.py; butterfly from 1 ms ramps | CI run, 200 samples at every corner and both ends: no fall-back; hold_qqb 0.99999 or more everywhere; hsnm mean - 5 sigma 400.3 / 530.4 mV at tt (-40 / 125 C), least 304.8 mV (sf, -40 C). hold_gmin missed at -40 C (36 to 172 mV against 5 mV; listed in signoff/pending) |
| DR-7 | write driver on through precharge | WEN = WLEN AND WE (ctrl); power bench; function pattern 1 | active_ua 103.3 uA at tt (CI run) |
| DR-8 | CI needed 300 to 500 core-minutes | bench costs in docs/design-notes.md; KLU with bypass in the macro benches; the sleep operating point solved once in each bench's own transient; hold butterflies from ramps (6 s a sample instead of up to 100 s); the planted fault aims at the standby row (ff only) | not met: the CI run took 92.7 minutes and about 540 core-minutes (function 327: 26 to 43 minutes a run at 10 s a clock cycle); listed in signoff/pending (ci_budget) |
| DR-9 | mismatch taken as 20 mV | bit cell at L = 0.30 (sigma(Vt) about 26 mV); cell bench rows rsnm_*, wm_* with 200 fixed-seed samples at every corner | CI run, 200 samples: RSNM mean - 5 sigma 318.5 mV at tt (least 252.9 mV at sf); write margin mean - 5 sigma 644.8 mV at tt (least 428.7 mV at fs). The model (model_rsnm_error) is not built yet |
| DR-10 | periphery alone leaked 1.6 to 2.5 uA | per_hdr, opened in sleep; always-on are wake_seq, hdr_drv, iso; standby bench | standby 0.132 uA at ff, 125 C (CI run); planted fault tests/faults/per_hdr_gate_vss.patch (periphery header left on): in the CI run it ended without a figure, since the sleep operating point's judge refused its raised VDDP; after the mend the faulted standby run gives 27.2 uA (signoff run --only faults, stopped before its clean baseline; README.md) |
| DR-11 | soft wake's 40% not reachable with equal fingers | trickle finger 0.42/2 (1/48 of fingers 1-3), driven by a long-L inverter (hdr_drv: 2.2 ns closing edge); the periphery header closes through an 8/1 trickle device first and its main device a stage later (per_hdr); wake bench at every corner | wake: 24.5 % tt, 25.9 % ff, 20.7 % fs (CI run); no figure at ss and sf (-40 C) |
| DR-12 | READY raced ctrl's registers; a stopped clock left headers closed | READY from a falling-edge flop; QEN falls at the edge that opens the headers; function pattern 4 reads and writes on a SLEEP edge; the sequencer bench checks clock stop after the second edge | seq_bench: 0 failures, 0 unknown outputs (Icarus, Verilator, gate level); pattern 4 at tt: the write on the SLEEP edge read back right, 0 of 528 bits wrong (signoff sim) |
| DR-13 | header sized for the precharge surge broke standby | precharge at L = 1 um; header fingers 1-3 0.6/0.18 (1.8 um a column); project row access_vvdd_wl (VVDD within 20 mV at WL rise) | header_droop_mv 50.1 mV at tt; access_vvdd_wl 0 mV at tt, ff, fs, ss 125 C (CI run) |
