* sense_amp block bench: the least input it resolves right, both signs, with the macro's SAE
* edge and sense-line path (DR-14); its offset; SAE to DO both ways.
* SAE: ctrl's SAE path copied device for device (the NAND3 of TRIP, CLKD, RDEN and the taper
* of three inverters, 0.84/1.68, 1.68/3.36, 3/6), loaded as in the macro: four sense amps and
* 8 fF of wire. TRIP comes from {vdd} through 50 ohm with a 100 ps edge.
* Sense lines: a real colmux_wd (read mux, SBL precharge and equaliser on PCH_B), column 0
* selected (CS[0], RDEN high; WEN, D low); BL[0] and BLB[0] from sources through 50 ohm with
* 20 fF each (16 cells' junctions and wire); the other bit lines at {vdd}. PCH_B from a source
* through 50 ohm, 100 ps edges. The three load sense amps sit on quiet sense lines at {vdd}.
* DO drives iso's NAND input (QEN = 1) plus 5 fF of wire, iso's Q 10 fF.
* One trial is one transient with two reads: RST_B low until 0.5 ns; read A (300 mV of the
* sign opposite to the test) sets DO to the wrong value; read B applies the test input dv
* (BL[0] - BLB[0]; dv > 0 must read 1) from 4.0 ns, SAE's rise near 5.1 ns. It is right when
* DO is still at read A's value at SAE's rise (50%), and at the right value 0.9 ns and 1.9 ns
* after it (the bit lines return to {vdd} 0.8 ns after SAE's rise, and SAE falls at about
* 6.1 ns in between: the amp must hold what it decided at SAE, and the output latch hold it
* after SAE).
* PCH_B: read A's precharge is released at 1.0 ns and back at 2.6 ns. In read B the release
* (PCH_B's rise) sits tpr after SAE's rise (50% to 50%) and the return (PCH_B's fall) tret
* after it. As in the macro (access bench, tt: PCH_B rises 0.28 ns before SAE's rise and falls
* 0.6 ns after it): nominal tpr = -0.3 ns, tret = 0.6 ns.
* Least input: for each sign, a check of the 128 mV end, then 8 bisection steps on |dv|
* between 0 and 128 mV (0.5 mV, the figure's floor). Cases:
*   nom    tpr = -0.3 ns, reltol 1e-3 (the decks' tolerance)
*   rt2    tpr = -0.3 ns, reltol 2e-3
*   pm200  tpr = -0.2 ns            p0  tpr = 0            pp200  tpr = +0.2 ns
* With the release after SAE the precharge and equaliser still pull the sense lines together
* at SAE, and the amp must decide on what is there at SAE, whatever comes later: pp200's figure
* is the bit-line input whose remainder, through the mux against the precharge, is resolved.
* Offset: the flip point of dv after a read of 0, 7 bisection steps between -8 and +8 mV
* (0.125 mV), nominal case; mismatch is off (the sense amp's own systematic offset).
* Time step: TSTEP 5 ps, TMAX 20 ps (a run of the same deck at 2 ps moved the SAE-to-DO delays
* by 1 to 2 %, and no least input).
* Prints least_<case>_pos_mv and least_<case>_neg_mv (999 when the 128 mV end reads wrong),
* least_mv (the worst of nom, rt2, pm200 and p0), offset_mv, dtap_ps (TRIP to SAE),
* t_sae_do_rise_ns, t_sae_do_fall_ns, t_sae_do_ns (300 mV input), and trials_ok of
* trials_checked (the 128 mV ends, both signs, every case).
.param dv = 0.1
.param dva = -0.3
.param tsb = 5
.param tpr = -0.3
.param tret = 0.6
.param dtp = 0
.csparam vddc={vdd}
vsup vdd 0 {vdd}
* ---- SAE: ctrl's NAND3 and taper, four sense amps, 8 fF of wire
vtrip trip_s 0 pwl(0 0 1.9n 0 2.0n {vdd} 3.0n {vdd} 3.1n 0 {(tsb-0.1)*1e-9} 0 {(tsb)*1e-9} {vdd} {(tsb+1)*1e-9} {vdd} {(tsb+1.1)*1e-9} 0)
rtrip trip_s trip 50
xn3p0 sae_b trip vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xn3p1 sae_b vdd vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xn3p2 sae_b vdd vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xn3n0 sae_b trip n30 0 sky130_fd_pr__nfet_01v8 L=0.15 W=1.26 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xn3n1 n30 vdd n31 0 sky130_fd_pr__nfet_01v8 L=0.15 W=1.26 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xn3n2 n31 vdd 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=1.26 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xt1p sae_1 sae_b vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1.68 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xt1n sae_1 sae_b 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xt2p sae_2 sae_1 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=3.36 nf=1 ad=0.9744 as=0.9744 pd=7.3 ps=7.3
xt2n sae_2 sae_1 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=1.68 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xt3p sae sae_2 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=6 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16
xt3n sae sae_2 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
cwsae sae 0 8f
* ---- reset, column select, precharge
vrst rst_s 0 pwl(0 0 0.5n 0 0.6n {vdd})
rrst rst_s rstb 50
vcs cs_s 0 pwl(0 0 0.5n 0 0.6n {vdd})
rcs cs_s cs0 50
rrd cs_s rden 50
vpch pch_s 0 pwl(0 0 1.0n 0 1.1n {vdd} 2.6n {vdd} 2.7n 0 {(tsb+dtp+tpr-0.05)*1e-9} 0 {(tsb+dtp+tpr+0.05)*1e-9} {vdd}
+ {(tsb+dtp+tret-0.05)*1e-9} {vdd} {(tsb+dtp+tret+0.05)*1e-9} 0)
rpch pch_s pchb 50
* ---- bit lines: read A from 1.0 ns, read B from 4.0 ns, each held to 5.8 ns / 2.8 ns
vbl bl_s 0 pwl(0 {vdd} 1.0n {vdd} 1.1n {vdd-max(-dva,0)} 2.8n {vdd-max(-dva,0)} 2.9n {vdd}
+ 4.0n {vdd} 4.1n {vdd-max(-dv,0)} {(tsb+0.8)*1e-9} {vdd-max(-dv,0)} {(tsb+0.9)*1e-9} {vdd})
vblb blb_s 0 pwl(0 {vdd} 1.0n {vdd} 1.1n {vdd-max(dva,0)} 2.8n {vdd-max(dva,0)} 2.9n {vdd}
+ 4.0n {vdd} 4.1n {vdd-max(dv,0)} {(tsb+0.8)*1e-9} {vdd-max(dv,0)} {(tsb+0.9)*1e-9} {vdd})
rbl bl_s bl0 50
rblb blb_s blb0 50
cbl bl0 0 20f
cblb blb0 0 20f
xmux vdd vdd vdd bl0 vdd vdd vdd blb0 0 0 0 cs0 rden 0 0 pchb sbl sblb vdd vdd 0 colmux_wd
* ---- the sense amp under test and three loads on SAE
xsa sbl sblb sae rstb do vdd 0 sense_amp
xl1 vdd vdd sae rstb dol1 vdd 0 sense_amp
xl2 vdd vdd sae rstb dol2 vdd 0 sense_amp
xl3 vdd vdd sae rstb dol3 vdd 0 sense_amp
cdo do 0 5f
cdol1 dol1 0 5f
cdol2 dol2 0 5f
cdol3 dol3 0 5f
xiso vdd 0 0 0 0 do q3 q2 q1 q0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 vdd 0 iso
cq q0 0 10f
.save v(sae) v(trip) v(do)
.control
set noaskquit
* Each tran makes a new plot and hides the vectors of the last one: what lives across runs is
* kept in shell variables (set name = "$&vector").
let vh = vddc/2
set vh = "$&vh"
* ---- SAE's delay from TRIP, and SAE to DO in the nominal case (read A of 0, read B of 1, and back)
alterparam dv = 0.3
alterparam dva = -0.3
alterparam tpr = -0.3
reset
tran 5p 7.2n 0 20p
meas tran tsae find time when v(sae)=$vh rise=2
meas tran ttrip find time when v(trip)=$vh rise=2
meas tran tr trig v(sae) val=$vh rise=2 targ v(do) val=$vh rise=1
let dtap = tsae - ttrip
set dtap = "$&dtap"
set tr = "$&tr"
alterparam dv = -0.3
alterparam dva = 0.3
reset
tran 5p 7.2n 0 20p
meas tran tf trig v(sae) val=$vh rise=2 targ v(do) val=$vh fall=1
set tf = "$&tf"
* SAE's rise is at 5 ns + dtap: the PCH_B edges move by dtap too, so that tpr and tret count
* from SAE's rise
let dtpv = $dtap*1e9
set dtpv = "$&dtpv"
alterparam dtp = $dtpv
let ts = 5e-9 + $dtap
let ta = ts + 0.9e-9
let tb = ts + 1.9e-9
set ts = "$&ts"
set ta = "$&ta"
set tb = "$&tb"
set nchk = 0
set nok = 0
* ---- least input: case c (1 nom, 2 rt2, 3 pm200, 4 p0, 5 pp200), sign s (1: dv > 0, 2: dv < 0);
* a check of the 128 mV end, then 8 bisection steps on |dv| (0.5 mV)
foreach c 1 2 3 4 5
  set tp = -0.3
  set rt = 1e-3
  if $c = 2
    set rt = 2e-3
  end
  if $c = 3
    set tp = -0.2
  end
  if $c = 4
    set tp = 0
  end
  if $c = 5
    set tp = 0.2
  end
  foreach s 1 2
    let sg = 3 - 2*$s
    set sg = "$&sg"
    set lo = 0
    set hi = 0.128
    set endok = 0
    set step = 0
    while $step < 9
      if $step = 0
        set mid = $hi
      else
        let mid = ($lo + $hi)/2
        set mid = "$&mid"
      end
      let dvv = $sg*$mid
      let dvav = -0.3*$sg
      set dvv = "$&dvv"
      set dvav = "$&dvav"
      alterparam dv = $dvv
      alterparam dva = $dvav
      alterparam tpr = $tp
      reset
      option reltol = $rt
      tran 5p 7.2n 0 20p
      meas tran db find v(do) at=$ts
      meas tran d1 find v(do) at=$ta
      meas tran d2 find v(do) at=$tb
      if $sg > 0
        let ok = (db lt $vh) * (d1 gt $vh) * (d2 gt $vh)
      else
        let ok = (db gt $vh) * (d1 lt $vh) * (d2 lt $vh)
      end
      set ok = "$&ok"
      if $step = 0
        set endok = $ok
        let n = $nchk + 1
        set nchk = "$&n"
        let n = $nok + $ok
        set nok = "$&n"
      else
        if $ok > 0
          set hi = $mid
        else
          set lo = $mid
        end
      end
      let n = $step + 1
      set step = "$&n"
    end
    let lm = 1000*$hi
    if $endok = 0
      let lm = 999
    end
    set least$c$s = "$&lm"
  end
end
option reltol = 1e-3
* ---- offset: the flip point of dv after a read of 0 (nominal case), 7 steps between -8 and
* +8 mV (0.125 mV); the ends were checked above (nominal case, 128 mV both signs)
set lo = -0.008
set hi = 0.008
repeat 7
  let mid = ($lo + $hi)/2
  set mid = "$&mid"
  alterparam dv = $mid
  alterparam dva = -0.3
  alterparam tpr = -0.3
  reset
  tran 5p 7.2n 0 20p
  meas tran dm find v(do) at=$ta
  if dm gt $vh
    set hi = $mid
  else
    set lo = $mid
  end
end
let offset_mv = 1000*($lo + $hi)/2
let dtap_ps = $dtap*1e12
let t_sae_do_rise_ns = $tr*1e9
let t_sae_do_fall_ns = $tf*1e9
let t_sae_do_ns = t_sae_do_rise_ns
if t_sae_do_fall_ns > t_sae_do_rise_ns
  let t_sae_do_ns = t_sae_do_fall_ns
end
let least_nom_pos_mv = $least11
let least_nom_neg_mv = $least12
let least_rt2_pos_mv = $least21
let least_rt2_neg_mv = $least22
let least_pm200_pos_mv = $least31
let least_pm200_neg_mv = $least32
let least_p0_pos_mv = $least41
let least_p0_neg_mv = $least42
let least_pp200_pos_mv = $least51
let least_pp200_neg_mv = $least52
* least_mv: the worst of the cases whose input is on the sense lines at SAE's rise (nom, rt2,
* pm200, p0); pp200 is printed beside it
let least_mv = 0
foreach lv $least11 $least12 $least21 $least22 $least31 $least32 $least41 $least42
  if $lv > least_mv
    let least_mv = $lv
  end
end
let trials_ok = $nok
let trials_checked = $nchk
print dtap_ps t_sae_do_rise_ns t_sae_do_fall_ns t_sae_do_ns
print least_nom_pos_mv least_nom_neg_mv least_rt2_pos_mv least_rt2_neg_mv
print least_pm200_pos_mv least_pm200_neg_mv least_p0_pos_mv least_p0_neg_mv least_pp200_pos_mv least_pp200_neg_mv
print least_mv offset_mv trials_ok trials_checked
.endc
.end
