# suksleep: review table

Each finding of the architecture's design review (DR-1 to DR-13), the test or run that covers
it in this project, and its result at typical. Results name their run; every figure is from
the schematic. "CI" means the row is judged by `signoff run signoff/suksleep.toml` at its
corners; its figures are in the CI log.

| DR | finding | test or run here | result at typical |
|---|---|---|---|
| DR-1 | row address reached the decoder unregistered | ctrl registers A[5:0], D, WE and CE AND READY (cells/ctrl.sch, scripts/draw_ctrl.py); benches/lib/drive.ngs changes A, D, CE, WE 0.3 ns after each rising edge in the function and access benches | function patterns 1, 2, 3, 5 at tt: 0 of 256 bits wrong each; pattern 4: 0 of 528 (signoff sim) |
| DR-2 | replica did not track the far word line | RWL from the decoder's always-selected dummy row (row_decoder), replica_col at the far end, replica storage tied (replica_cell), unused replica word lines on VSS; project row access_bl_diff (far bit-line difference at SAE >= 120 mV, every corner) | row_decoder bench tt: RWL lags the far WL by 9-10 ps; access_bl_diff: CI |
| DR-3 | SAE and read mux acted on writes; sense lines never precharged | SAE = TRIP AND RD, read mux on CS AND RDEN, RDEN off on writes, SBL precharge on PCH_B (colmux_wd); access bench reads the opposite word first so Q toggles both ways, and reads after a write in the same column (project row access_errors) | access bench: CI; a private tt run showed SAE fired on writes while the WE register was shorted to its pin (fixed, docs/design-notes.md) |
| DR-4 | replica bit line crossed into a VDD gate in sleep | ctrl on VDDP, held reset while QEN = 0, so its outputs rest low; iso clamps WL, RWL, PCH_B and CS; standby bench | standby at ff, 125 C: 0.138 uA in all (standby bench). The split into periphery, array and always-on currents is not printed yet (listed in signoff/pending) |
| DR-5 | transient sleeps never reached the clamped supply | function pattern 4, standby and wake start from the DC sleep operating point, solved with the cells held in a checkerboard (benches/sleep_checkerboard.spice); READY on the falling edge; read-ready is analog (wake bench) | wake tt: VVDD at wake start 1.5126 V, the standby bench's clamped level (1.5126 V at tt, 27 C); fast-wake read-ready 3.55 ns. The operating point is judged before each macro bench (benches/lib/sleep_op.ngs); at -40 C none is found yet (signoff/pending: cold_sleep_op) |
| DR-6 | the hold operating point at cold was the simulator's | hold bench: gmin 1e-16 checked against 1e-15 (project row hold_gmin), nodeset on every storage node, min abs(Q - QB) (project row hold_qqb), a run whose log says "Transient op" fails in suksleep/measure.py | partial CI run (200 samples): hold_qqb holds at tt and at 125 C, but at -40 C the tile's operating point leaves a cell metastable in some samples (least ratio 0.002 at ss, 0 at ff, 64 of 112 samples at ff); hold_gmin missed at -40 C (up to 244 mV at ss against 5 mV). The hold bench now holds the tile's low nodes by .ic and solves by source stepping: at ff, 3 samples a temperature, hold_qqb 1 (sim); not yet rerun at 200 samples. hold_gmin stays in signoff/pending |
| DR-7 | write driver on through precharge | WEN = WLEN AND WE (ctrl); power bench; function pattern 1 | active_ua 102 uA at tt (power bench, before the periphery header's trickle device was added) |
| DR-8 | CI needed 300 to 500 core-minutes | bench costs in docs/design-notes.md; KLU with bypass in the macro benches; pattern 4 starts from an operating point; the planted fault aims at the standby row (ff only) | not met: a full-macro cycle costs about 10 s, so a function run takes 20-30 minutes (limit `minutes = 50`), over the 15-minute aim; the hold bench's metastable cold samples take about 100 s each; no full CI run finished within the session. Listed in signoff/pending |
| DR-9 | mismatch taken as 20 mV | bit cell at L = 0.30 (sigma(Vt) about 26 mV); cell bench rows rsnm_*, wm_* with 200 fixed-seed samples at every corner | partial CI run, 200 samples: RSNM mean 365.7 mV, sigma 9.4 mV at tt (mean - 5 sigma 318 mV; least 253 mV at sf); write margin 746.8 mV, sigma 20.4 mV (least mean - 5 sigma 429 mV at fs). The model (model_rsnm_error) is not built yet |
| DR-10 | periphery alone leaked 1.6 to 2.5 uA | per_hdr, opened in sleep; always-on are wake_seq, hdr_drv, iso; standby bench | standby 0.138 uA at ff, 125 C; planted fault tests/faults/per_hdr_gate_vss.patch (periphery header left on) gives 27.8 uA |
| DR-11 | soft wake's 40% not reachable with equal fingers | trickle finger 0.42/2 (1/48 of fingers 1-3), driven by a long-L inverter (hdr_drv: 2.2 ns closing edge); the periphery header closes through an 8/1 trickle device first and its main device a stage later (per_hdr); wake bench at every corner | wake tt: 34.1 % (fast 3.50 mA, soft 1.19 mA) |
| DR-12 | READY raced ctrl's registers; a stopped clock left headers closed | READY from a falling-edge flop; QEN falls at the edge that opens the headers; function pattern 4 reads and writes on a SLEEP edge; the sequencer bench checks clock stop after the second edge | seq_bench: 0 failures, 0 unknown outputs (Icarus, Verilator, gate level); pattern 4 at tt: the write on the SLEEP edge read back right, 0 of 528 bits wrong (signoff sim) |
| DR-13 | header sized for the precharge surge broke standby | precharge at L = 1 um; header fingers 1-3 0.6/0.18 (1.8 um a column); project row access_vvdd_wl (VVDD within 20 mV at WL rise) | header_droop_mv 50.2 mV (power bench, tt); access_vvdd_wl: CI |
