* row_decoder block bench: all 16 rows, one WLEN pulse each; decode errors and WLEN -> far WL delay
* RA[3:0] count up one row a 4 ns slot (a binary counter of pulse sources), WLEN rises 1 ns
* into each slot (RA has settled, as ctrl delays WLEN) for 1.5 ns. Every signal comes from
* {vdd} through 50 ohm with 100 ps edges; VDDP is the supply itself (per_hdr is benched alone).
* Each WL and RWL carries its far-end load: 50 um of metal1 (about 45 ohm, 10 fF) in two
* segments, and 17 tiles x 2 bit-cell pass gates (nfet 0.42/0.3) as real gates, half at the
* middle and half at the far end. The pass gates' sources and drains sit at 0 V, so their
* channels invert as WL rises: the largest gate load a pass gate can present.
* Prints: decoder_errors (a selected WL that fails to pass 0.9 vdd, or an unselected WL that
* passes 0.1 vdd, within its slot), the count compared, the worst WLEN 50% -> far WL 50% and
* WLEN -> far RWL delays, RWL's lead or lag on the same slot's WL, and the far WL's 10-90% rise.
.include $ROOT/build/netlist/row_decoder.spice
.param tslot = 4n
vsup vddp 0 {vdd}
vra0 ra0_s 0 pulse(0 {vdd} {1*tslot} 100p 100p {1*tslot-100p} {2*tslot})
vra1 ra1_s 0 pulse(0 {vdd} {2*tslot} 100p 100p {2*tslot-100p} {4*tslot})
vra2 ra2_s 0 pulse(0 {vdd} {4*tslot} 100p 100p {4*tslot-100p} {8*tslot})
vra3 ra3_s 0 pulse(0 {vdd} {8*tslot} 100p 100p {8*tslot-100p} {16*tslot})
vwlen wlen_s 0 pulse(0 {vdd} {0.25*tslot} 100p 100p 1.4n {tslot})
rra0 ra0_s ra0 50
rra1 ra1_s ra1 50
rra2 ra2_s ra2 50
rra3 ra3_s ra3 50
rwlen wlen_s wlen 50
xdec ra3 ra2 ra1 ra0 wlen wl15 wl14 wl13 wl12 wl11 wl10 wl9 wl8 wl7 wl6 wl5 wl4 wl3 wl2 wl1 wl0
+ rwl vddp 0 row_decoder
* far-end load of one word line: wire in two segments, 17 pass gates at each
.subckt wlload near far
r1 near mid 22
c1 mid 0 5f
xpg1 0 mid 0 0 sky130_fd_pr__nfet_01v8 L=0.3 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=17
r2 mid far 22
c2 far 0 5f
xpg2 0 far 0 0 sky130_fd_pr__nfet_01v8 L=0.3 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=17
.ends
xl0 wl0 wlf0 wlload
xl1 wl1 wlf1 wlload
xl2 wl2 wlf2 wlload
xl3 wl3 wlf3 wlload
xl4 wl4 wlf4 wlload
xl5 wl5 wlf5 wlload
xl6 wl6 wlf6 wlload
xl7 wl7 wlf7 wlload
xl8 wl8 wlf8 wlload
xl9 wl9 wlf9 wlload
xl10 wl10 wlf10 wlload
xl11 wl11 wlf11 wlload
xl12 wl12 wlf12 wlload
xl13 wl13 wlf13 wlload
xl14 wl14 wlf14 wlload
xl15 wl15 wlf15 wlload
xlr rwl rwlf wlload
.control
set wr_singlescale
save vddp wlen rwlf wlf0 wlf1 wlf2 wlf3 wlf4 wlf5 wlf6 wlf7 wlf8 wlf9 wlf10 wlf11 wlf12 wlf13 wlf14 wlf15
tran 5p 64n
let vd = v(vddp)[0]
let v5 = 0.5*vd
let v1 = 0.1*vd
let v9 = 0.9*vd
let slot = 4e-9
let errors = 0
let compared = 0
let timed = 0
let t_wl_worst = 0
let t_rwl_worst = 0
let lead_min = 1
let lead_max = -1
let rise_worst = 0
let unsel_worst = 0
let n = 0
while n lt 16
  let t1 = n*slot
  let t2 = t1 + slot
  let k = n + 1
  let r = 0
  foreach w wlf0 wlf1 wlf2 wlf3 wlf4 wlf5 wlf6 wlf7 wlf8 wlf9 wlf10 wlf11 wlf12 wlf13 wlf14 wlf15
    let mx = -1
    meas tran mx max v($w) from=$&t1 to=$&t2
    let compared = compared + (mx gt -1)
    if r = n
      let errors = errors + (mx lt v9)
      let twl = -1
      let trwl = -1
      let t10 = -1
      let t90 = -1
      meas tran twl trig v(wlen) val=$&v5 rise=$&k targ v($w) val=$&v5 rise=1
      meas tran trwl trig v(wlen) val=$&v5 rise=$&k targ v(rwlf) val=$&v5 rise=$&k
      meas tran t10 when v($w)=$&v1 rise=1
      meas tran t90 when v($w)=$&v9 rise=1
      if (twl gt 0) & (trwl gt 0) & (t90 gt t10) & (t10 gt 0)
        let timed = timed + 1
        let t_wl_worst = max(t_wl_worst, twl)
        let t_rwl_worst = max(t_rwl_worst, trwl)
        let lead_min = min(lead_min, trwl - twl)
        let lead_max = max(lead_max, trwl - twl)
        let rise_worst = max(rise_worst, t90 - t10)
      end
    else
      let errors = errors + (mx gt v1)
      let unsel_worst = max(unsel_worst, mx)
    end
    let r = r + 1
  end
  let n = n + 1
end
let decoder_errors = errors + (256 - compared) + (16 - timed)
let wls_compared = compared
let slots_timed = timed
let t_wlen_wl_ns = t_wl_worst*1e9
let t_wlen_rwl_ns = t_rwl_worst*1e9
let rwl_minus_wl_ns = lead_min*1e9
let rwl_minus_wl_max_ns = lead_max*1e9
let wl_rise_ps = rise_worst*1e12
let unselected_wl_max_v = unsel_worst
print decoder_errors wls_compared slots_timed
print t_wlen_wl_ns t_wlen_rwl_ns rwl_minus_wl_ns rwl_minus_wl_max_ns wl_rise_ps unselected_wl_max_v
.endc
.end
