* The hold benches' circuit: one column tile asleep with its load, shared by the hold bench
* (benches/hold.spice: VVDD_clamp and the hold SNM there, at every corner) and the hold_gmin
* bench (benches/hold_gmin.spice: VVDD_clamp's move with gmin, at tt), so that both solve the same
* tile in the same place by the same method.
* Supply: the bench's source {vdd} through the package (benches/package.spice; in DC its L is a
* short and its C open) to die VDD. The tile (cells/col_tile.sch: 16 bit cells, precharge, header,
* clamp; VVDD inside) sleeps: headers open (EN_B = VDD), WL[15:0] = 0 (held by the always-on WL
* clamps in the macro), PCH_B = 0 (the bit lines follow VVDD_clamp), every control through 50 ohm.
* Its bit lines carry the sleeping colmux_wd on input 0, CS[3:0] = 0; inputs 1-3 sit on a 50 ohm
* source at 1.1 V, a tile-like level (the mux is off, so their level hardly moves input 0). The
* gated periphery's RDEN, WEN and D are at 0 through 50 ohm, and VDDP hangs on the real per_hdr,
* opened (ENP_B = VDD).
* Operating point (DR-6): gmin 1e-15, each cell's low storage node held by .ic (even rows hold 1)
* while a 20 ps transient solves it; the deck sets the method in its own control block (an
* `option` command in a sourced file did not reach the analysis): gmin stepping, then source
* stepping. Why gmin 1e-15 is in benches/hold.spice's header.
* itl1 = 2000: with the default 100 the direct Newton solve gave up at -40 C even for the
* nominal cell, and dynamic gmin stepping, which drops a nodeset, left all 16 cells metastable
* (the cells are now held by .ic, which it keeps).
* klu: chosen when the hold bench's butterfly was a DC sweep, each point a full operating point
* of the tile, which KLU halved (checked against the sparse solver at ff, 1.62 V, 125 C: the same
* VVDD_clamp, leakage and hsnm_mv); kept for the operating points and the ramps, not timed
* again without it.
* Nodes the including deck may use: z_s (0 V) and h_s ({vdd}), the controls' sources; vdd (die
* VDD); xt.vvdd (VVDD_clamp); vddp; xt.xc[r]_q and xt.xc[r]_qb, r = 0 to 15.
.include $ROOT/benches/package.spice
* col_tile and replica_col come extracted from their layout, in signoff's cells.spice
.include $ROOT/build/netlist/colmux_wd.spice
.include $ROOT/build/netlist/per_hdr.spice
.option gmin=1e-15 itl1=2000 itl2=200 klu
vsup vsrc 0 {vdd}

* sleep controls
vzero z_s 0 0
vhi h_s 0 {vdd}
rwl z_s wl 50
rpch z_s pchb 50
rcs z_s cs 50
rctl z_s ctl 50
ren h_s enb 50
renp h_s enpb 50

* the tile, asleep
xt bl blb wl wl wl wl wl wl wl wl wl wl wl wl wl wl wl wl pchb enb enb enb enb vdd 0 col_tile

* its load: the sleeping column mux and write driver, behind the opened periphery header
vmux mux_s 0 1.1
rmux mux_s blo 50
rmuxb mux_s blbo 50
xm blo blo blo bl blbo blbo blbo blb cs cs cs cs ctl ctl ctl pchb sbl sblb vddp vdd 0 colmux_wd
xph vdd vddp enpb enpb per_hdr

* the tile's cells: each low storage node held at 0 V while the tile's operating point is solved
* (.ic without uic, released at the 20 ps transient's start), even rows holding 1; the nodeset
* alone did not survive gmin stepping at -40 C and left cells metastable (docs/design-notes.md)
.ic v(xt.xc[0]_qb)=0
.ic v(xt.xc[1]_q)=0
.ic v(xt.xc[2]_qb)=0
.ic v(xt.xc[3]_q)=0
.ic v(xt.xc[4]_qb)=0
.ic v(xt.xc[5]_q)=0
.ic v(xt.xc[6]_qb)=0
.ic v(xt.xc[7]_q)=0
.ic v(xt.xc[8]_qb)=0
.ic v(xt.xc[9]_q)=0
.ic v(xt.xc[10]_qb)=0
.ic v(xt.xc[11]_q)=0
.ic v(xt.xc[12]_qb)=0
.ic v(xt.xc[13]_q)=0
.ic v(xt.xc[14]_qb)=0
.ic v(xt.xc[15]_q)=0
