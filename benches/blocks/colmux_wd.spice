* colmux_wd block bench: write of 0 and of 1, a read through the mux, and the sleep case
* Every signal comes from {vdd} through 50 ohm with 100 ps edges; supplies are sources.
* Copy 1 (active, VDDP = VDD): each bit line carries 20 fF (16 cells' pass-gate junctions and
* wire). Columns 0, 2, 3 have a bench precharge PMOS on each line, gated by PCH_B. Column 0
* also holds one 6T cell (PD 0.84/0.3, PG 0.42/0.3, PU 0.42/0.3, PU n-well on VDD), starting
* at Q = 1, with its WL from a source that rises and falls with WEN.
*   write 0: CS[0] = 1, D = 0, PCH_B high 1-3 ns, WEN and WL high 1.2-2.7 ns
*   write 1: D = 1 from 4 ns, PCH_B high 5-7 ns, WEN and WL high 5.2-6.7 ns
*   read:    CS[1] = 1 from 8 ns; BL[1] and BLB[1] are held by sources through 50 ohm, BLB[1]
*            150 mV below BL[1] from 8.5 ns; PCH_B high 9-11 ns, RDEN high 9.2-10.7 ns.
*            SBL and SBLB carry 10 fF (four mux junctions are in the cell; the sense amp input).
*   read by a cell: CS[2] = 1 from 12 ns; column 2's lines are precharged by the bench PMOS,
*            and a real read stack (PG 0.42/0.3 over PD 0.84/0.3) discharges BLB[2] from
*            13.5 ns (PCH_B high 13-15 ns, RDEN high 13.2-14.7 ns; the stack's WL rises 0.3 ns
*            after RDEN, as the decoder's WL follows WLEN, and falls with RDEN).
*            sbl_cell_mv is the SBL difference when the BL pair first has 150 mV, and
*            t_sbl_lag_ps how much later the sense lines reach 150 mV.
* Copy 2 (sleep): VDDP supplied only through the real per_hdr with ENP_B at VDD (off);
*   CS[3:0] at 0 and PCH_B at 0 (the iso clamps' levels); RDEN, WEN and D held at VDD, the
*   worst they could float to, to show that CS alone keeps the mux and the pass gates off;
*   all eight bit lines at 1.1 V (a clamped VVDD) from one source, each through 50 ohm.
*   i_bl_sleep_na is the current that source delivers, i_vdd_sleep_na that of the sleep
*   copy's VDD (its always-on select gates and the header's leakage), both as means over
*   15-16 ns; vddp_sleep_v is where VDDP settles with only this block's leakage on it.
* Copy 3 (sleep, VDDP fully collapsed): as copy 2 but VDDP held at 0 V by a source, the worst
*   case for a path from the bit lines into VDDP; i_bl_sleep0_na is its bit-line current.
* Prints t_write0_ns (WEN 50% to BL[0] at 10% of vdd), t_write1_ns (to BLB[0]), writes_ok
* of writes_checked (the cell flipped, each write), sbl_diff_mv at 1 ns after RDEN's 50%
* with bl_diff_mv beside it, sbl_pre_mv (SBL below VDDP at RDEN), and the sleep currents.
.include $ROOT/build/netlist/colmux_wd.spice
.include $ROOT/build/netlist/per_hdr.spice
vsup vdd 0 {vdd}
* ---- copy 1: active
vpch pch_s 0 pwl(0 0 1n 0 1.1n {vdd} 3n {vdd} 3.1n 0 5n 0 5.1n {vdd} 7n {vdd} 7.1n 0 9n 0 9.1n {vdd} 11n {vdd} 11.1n 0
+ 13n 0 13.1n {vdd} 15n {vdd} 15.1n 0)
vwen wen_s 0 pwl(0 0 1.2n 0 1.3n {vdd} 2.7n {vdd} 2.8n 0 5.2n 0 5.3n {vdd} 6.7n {vdd} 6.8n 0)
vwl wl_s 0 pwl(0 0 1.2n 0 1.3n {vdd} 2.7n {vdd} 2.8n 0 5.2n 0 5.3n {vdd} 6.7n {vdd} 6.8n 0)
vd d_s 0 pwl(0 0 4n 0 4.1n {vdd})
vrd rd_s 0 pwl(0 0 9.2n 0 9.3n {vdd} 10.7n {vdd} 10.8n 0 13.2n 0 13.3n {vdd} 14.7n {vdd} 14.8n 0)
vwlr wlr_s 0 pwl(0 0 13.5n 0 13.6n {vdd} 14.7n {vdd} 14.8n 0)
vcs0 cs0_s 0 pwl(0 {vdd} 8n {vdd} 8.1n 0)
vcs1 cs1_s 0 pwl(0 0 8n 0 8.1n {vdd} 12n {vdd} 12.1n 0)
vcs2 cs2_s 0 pwl(0 0 12n 0 12.1n {vdd})
vbl1 bl1_s 0 {vdd}
vblb1 blb1_s 0 pwl(0 {vdd} 8.5n {vdd} 8.6n {vdd-0.15})
rpch pch_s pchb 50
rwen wen_s wen 50
rwl wl_s wl 50
rd d_s d 50
rrd rd_s rden 50
rcs0 cs0_s cs0 50
rcs1 cs1_s cs1 50
rcs2 cs2_s cs2 50
rwlr wlr_s wlr 50
rcs3 0 cs3 50
rbl1 bl1_s bl1 50
rblb1 blb1_s blb1 50
xmux bl3 bl2 bl1 bl0 blb3 blb2 blb1 blb0 cs3 cs2 cs1 cs0 rden wen d pchb sbl sblb vdd vdd 0 colmux_wd
cbl0 bl0 0 20f
cblb0 blb0 0 20f
cbl1 bl1 0 20f
cblb1 blb1 0 20f
cbl2 bl2 0 20f
cblb2 blb2 0 20f
cbl3 bl3 0 20f
cblb3 blb3 0 20f
csbl sbl 0 10f
csblb sblb 0 10f
* bench bit-line precharge (the array's, here one PMOS a line)
xpc0 bl0 pchb vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xpcb0 blb0 pchb vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xpc2 bl2 pchb vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xpcb2 blb2 pchb vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xpc3 bl3 pchb vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xpcb3 blb3 pchb vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* one 6T cell on column 0: Q on the BL side
xpg q wl bl0 0 sky130_fd_pr__nfet_01v8 L=0.3 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpgb qb wl blb0 0 sky130_fd_pr__nfet_01v8 L=0.3 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpd q qb 0 0 sky130_fd_pr__nfet_01v8 L=0.3 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xpdb qb q 0 0 sky130_fd_pr__nfet_01v8 L=0.3 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xpu q qb vdd vdd sky130_fd_pr__pfet_01v8 L=0.3 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpub qb q vdd vdd sky130_fd_pr__pfet_01v8 L=0.3 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ic v(q)={vdd} v(qb)=0
* read stack on BLB[2]: the pass gate and pull-down of a cell holding a 0 on the BLB side
xrpg blb2 wlr xr2 0 sky130_fd_pr__nfet_01v8 L=0.3 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrpd xr2 vdd 0 0 sky130_fd_pr__nfet_01v8 L=0.3 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* ---- copy 2: sleep
vmsl vdd vdd_sl 0
renp vdd enpb_sl 50
xph vdd_sl vddp_sl enpb_sl enpb_sl per_hdr
vbls bls_s 0 1.1
rs0 bls_s zbl0 50
rs1 bls_s zbl1 50
rs2 bls_s zbl2 50
rs3 bls_s zbl3 50
rs4 bls_s zblb0 50
rs5 bls_s zblb1 50
rs6 bls_s zblb2 50
rs7 bls_s zblb3 50
rscs0 0 scs0 50
rscs1 0 scs1 50
rscs2 0 scs2 50
rscs3 0 scs3 50
rspch 0 spchb 50
rsrd vdd srden 50
rswen vdd swen 50
rsd vdd sd 50
xsl zbl3 zbl2 zbl1 zbl0 zblb3 zblb2 zblb1 zblb0 scs3 scs2 scs1 scs0 srden swen sd spchb ssbl ssblb
+ vddp_sl vdd_sl 0 colmux_wd
cssbl ssbl 0 10f
cssblb ssblb 0 10f
cvddp vddp_sl 0 1p
* ---- copy 3: sleep with VDDP at 0 V
vbls0 bls0_s 0 1.1
ry0 bls0_s ybl0 50
ry1 bls0_s ybl1 50
ry2 bls0_s ybl2 50
ry3 bls0_s ybl3 50
ry4 bls0_s yblb0 50
ry5 bls0_s yblb1 50
ry6 bls0_s yblb2 50
ry7 bls0_s yblb3 50
vvddp0 vddp0 0 0
xsl0 ybl3 ybl2 ybl1 ybl0 yblb3 yblb2 yblb1 yblb0 scs3 scs2 scs1 scs0 srden swen sd spchb ysbl ysblb
+ vddp0 vdd 0 colmux_wd
cysbl ysbl 0 10f
cysblb ysblb 0 10f
.control
set wr_singlescale
save bl0 blb0 q qb wen rden sbl sblb bl1 blb1 bl2 blb2 vdd vddp_sl vbls#branch vbls0#branch vmsl#branch
tran 5p 16n
let vd = v(vdd)[0]
let v5 = 0.5*vd
let v1 = 0.1*vd
let tw0 = -1
let tw1 = -1
let trd = -1
meas tran tw0 trig v(wen) val=$&v5 rise=1 targ v(bl0) val=$&v1 fall=1
meas tran tw1 trig v(wen) val=$&v5 rise=2 targ v(blb0) val=$&v1 fall=1
meas tran q0 find v(q) at=2.95n
meas tran q1 find v(q) at=6.95n
meas tran trd when v(rden)=$&v5 rise=1
let tsamp = trd + 1n
let dsbv = v(sbl) - v(sblb)
let dblv = v(bl1) - v(blb1)
meas tran dsb find dsbv at=$&tsamp
meas tran dbl find dblv at=$&tsamp
meas tran spre find v(sbl) at=$&trd
let tc = -1
let trd2 = -1
meas tran trd2 when v(rden)=$&v5 rise=2
let dblc = v(bl2) - v(blb2)
meas tran tc when dblc=0.15 rise=1
meas tran dsc find dsbv at=$&tc
let tsc = -1
meas tran tsc when dsbv=0.15 rise=1 td=13n
meas tran ibl avg i(vbls) from=15n to=16n
meas tran ibl0 avg i(vbls0) from=15n to=16n
meas tran ivdd avg i(vmsl) from=15n to=16n
meas tran vps avg v(vddp_sl) from=15n to=16n
let t_write0_ns = tw0*1e9
let t_write1_ns = tw1*1e9
let writes_ok = (tw0 gt 0) + (tw1 gt 0) + (q0 lt 0.1*vd) + (q1 gt 0.9*vd)
let writes_checked = 4
let read_timed = (trd gt 0) + (tc gt trd2) * (trd2 gt 0) * (tsc gt tc)
let reads_checked = 2
let sbl_cell_mv = dsc*1000
let t_sbl_lag_ps = (tsc - tc)*1e12
let t_cell_150_ns = (tc - trd2)*1e9
let sbl_diff_mv = dsb*1000
let bl_diff_mv = dbl*1000
let sbl_pre_mv = (vd - spre)*1000
let i_bl_sleep_na = -ibl*1e9
let i_bl_sleep0_na = -ibl0*1e9
let i_vdd_sleep_na = ivdd*1e9
let vddp_sleep_v = vps
print t_write0_ns t_write1_ns writes_ok writes_checked
print sbl_diff_mv bl_diff_mv sbl_pre_mv sbl_cell_mv t_sbl_lag_ps t_cell_150_ns read_timed reads_checked
print i_bl_sleep_na i_bl_sleep0_na i_vdd_sleep_na vddp_sleep_v
.endc
.end
