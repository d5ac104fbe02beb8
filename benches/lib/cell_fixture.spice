* The cell bench's circuit, shared by the cell bench (benches/cell.spice) and the model's
* command bench (suksleep/model.py), so that both measure the same cell in the same place.
* Supply: the bench's source {vdd} through the package (benches/package.spice; in DC its L is a
* short and its C open, so the 2 ohm R is what acts) to die VDD, then the real column header
* with every finger closed (EN_B = 0 through 50 ohm) to the cell's VVDD. WL = vdd through 50 ohm.
* Bit lines: precharged by a 50 ohm source at the precharge level, the bench's {vdd} (with the
* header closed VVDD sits within microvolts of it in DC); the real precharge cell is not used,
* because its long-L PMOS would let a DC read current pull the bit line down and flatter the SNM.
* Loop-breaking sources vfq and vfqb force Q or QB through rfq / rfqb (1 mohm when forcing,
* 1e15 ohm, open, when not); .param ns picks the state that the nodeset starts from.
.include $ROOT/benches/package.spice
.csparam vddc = {vdd}
vsup vsrc 0 {vdd}

* header, all four fingers closed
ven en_s 0 0
ren en_s enb 50
xhdr vdd vvdd enb enb enb enb header

* the cell
vwl wl_s 0 {vdd}
rwl wl_s wl 50
xc bl blb wl vvdd vdd 0 bitcell

* bit lines, each from a source at vdd through 50 ohm, with an ammeter
vbl bl_s 0 {vdd}
vblb blb_s 0 {vdd}
vibl bl_s bl_m 0
viblb blb_s blb_m 0
rbl bl_m bl 50
rblb blb_m blb 50

* loop-breaking sources on the storage nodes, each behind a resistor that is 1 mohm when it
* forces and 1e15 ohm (open) when not
vfq fq 0 0
rfq fq xc.q 1e15
vfqb fqb 0 0
rfqb fqb xc.qb 1e15

.param ns = 1
.nodeset v(xc.q)={ns * vdd} v(xc.qb)={(1 - ns) * vdd}

