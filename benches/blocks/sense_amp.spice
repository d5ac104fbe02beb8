* sense_amp block bench: SAE to DO delay both ways with 120 mV, and the input offset
* Sources from {vdd} through 50 ohm with 100 ps edges; each sense line carries 10 fF (mux
* junctions and wire). DO drives iso's NAND input (QEN = 1) plus 5 fF of wire, iso's Q 10 fF.
* Copy 1 (timing): RST_B low until 1 ns; read 1 (SBLB 120 mV below SBL, SAE 3-5 ns), then
* read 0 (SBL 120 mV below SBLB, SAE 8-10 ns); DO must hold between the reads.
* Copy 2 (offset): sense lines at vdd - 60 mV +/- dv/2, SAE at 3 ns; dv found by 12 bisection
* steps between -60 and +60 mV (resolution 30 uV) where DO flips.
.param dv = 0
vsup vdd 0 {vdd}
vrst rst_s 0 pwl(0 0 1n 0 1.1n {vdd})
rrst rst_s rstb 50
vbl bl_s 0 pwl(0 {vdd} 7n {vdd} 7.5n {vdd-0.12} 10.2n {vdd-0.12} 10.5n {vdd})
vblb blb_s 0 pwl(0 {vdd} 2n {vdd} 2.5n {vdd-0.12} 5.2n {vdd-0.12} 5.5n {vdd})
rbl bl_s sbl 50
rblb blb_s sblb 50
csbl sbl 0 10f
csblb sblb 0 10f
vsae sae_s 0 pwl(0 0 3n 0 3.1n {vdd} 5n {vdd} 5.1n 0 8n 0 8.1n {vdd} 10n {vdd} 10.1n 0)
rsae sae_s sae 50
xsa sbl sblb sae rstb do vdd 0 sense_amp
cdo do 0 5f
xiso vdd 0 0 0 0 do q3 q2 q1 q0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 vdd 0 iso
cq q0 0 10f
* offset copy
vbl2 bl2_s 0 pwl(0 {vdd} 2n {vdd} 2.5n {vdd-0.06+dv/2})
vblb2 blb2_s 0 pwl(0 {vdd} 2n {vdd} 2.5n {vdd-0.06-dv/2})
rbl2 bl2_s sbl2 50
rblb2 blb2_s sblb2 50
csbl2 sbl2 0 10f
csblb2 sblb2 0 10f
xsa2 sbl2 sblb2 sae rstb do2 vdd 0 sense_amp
cdo2 do2 0 10f
.control
set wr_singlescale
tran 5p 11n
let vd = v(vdd)[0]
let v5 = 0.5*vd
meas tran tr trig v(sae) val=$&v5 rise=1 targ v(do) val=$&v5 rise=1
meas tran tf trig v(sae) val=$&v5 rise=2 targ v(do) val=$&v5 fall=1
meas tran d1 find v(do) at=4.9n
meas tran dh find v(do) at=7.9n
meas tran d0 find v(do) at=9.9n
meas tran r0 find v(do) at=0.9n
let t_sae_do_rise_ns = tr*1e9
let t_sae_do_fall_ns = tf*1e9
let t_sae_do_ns = max(tr, tf)*1e9
let reads_ok = (d1 gt 0.9*vd) + (dh gt 0.9*vd) + (d0 lt 0.1*vd) + (r0 lt 0.1*vd)
let reads_checked = 4
print t_sae_do_rise_ns t_sae_do_fall_ns t_sae_do_ns reads_ok reads_checked
* offset by bisection; the numbers live in shell variables, since each tran makes a new plot
* and the vectors of the last one are not seen from it
set lo = -0.06
set hi = 0.06
alterparam dv = -0.06
reset
tran 5p 4.5n
meas tran dlo find v(do2) at=4.4n
let e1 = dlo lt 0.5*v(vdd)[0]
set e1 = $&e1
alterparam dv = 0.06
reset
tran 5p 4.5n
meas tran dhi find v(do2) at=4.4n
let e2 = dhi gt 0.5*v(vdd)[0]
set e2 = $&e2
repeat 12
  let mid = ($lo + $hi)/2
  set mid = $&mid
  alterparam dv = $mid
  reset
  tran 5p 4.5n
  meas tran dm find v(do2) at=4.4n
  if dm gt 0.5*v(vdd)[0]
    set hi = $mid
  else
    set lo = $mid
  end
end
let offset_mv = 1000*($lo + $hi)/2
let offset_ends_ok = $e1 + $e2
print offset_mv offset_ends_ok
.endc
.end
