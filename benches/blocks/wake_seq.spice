* wake_seq block bench: the synthesised sequencer (kit cells at transistor level)
* Reset, fast wake, entry, soft wake, entry, then the clock stopped low. 20 ns clock with
* rising edges at 10 + 20 k ns; SLEEP and FAST change 0.3 ns after a rising edge; every input
* from {vdd} through 50 ohm with 100 ps edges; each output loaded with 20 fF (hdr_drv's input
* and wire). Each output is read in the middle of every half cycle (and with the clock
* stopped) and held to the protocol's level: below 10% or above 90% of VDD, else an error;
* QEN is also held free of glitches over four windows (its extremes, 10% and 90% of VDD).
* Prints seq_spice_checks, seq_spice_errors, and i_seq_sleep_ua: the mean supply current
* asleep with the clock stopped, 300 to 400 ns.
.include $ROOT/build/netlist/wake_seq.spice

vsup vdd 0 {vdd}
vmeas vdd vdd_dut 0
* clock: 12 rising edges (10 ns to 230 ns), low from 240 ns on
vclk clk_s 0 pwl(0 0 10n 0 10.1n {vdd} 20n {vdd} 20.1n 0 30n 0 30.1n {vdd} 40n {vdd} 40.1n 0
+ 50n 0 50.1n {vdd} 60n {vdd} 60.1n 0 70n 0 70.1n {vdd} 80n {vdd} 80.1n 0 90n 0 90.1n {vdd}
+ 100n {vdd} 100.1n 0 110n 0 110.1n {vdd} 120n {vdd} 120.1n 0 130n 0 130.1n {vdd} 140n {vdd}
+ 140.1n 0 150n 0 150.1n {vdd} 160n {vdd} 160.1n 0 170n 0 170.1n {vdd} 180n {vdd} 180.1n 0
+ 190n 0 190.1n {vdd} 200n {vdd} 200.1n 0 210n 0 210.1n {vdd} 220n {vdd} 220.1n 0 230n 0
+ 230.1n {vdd} 240n {vdd} 240.1n 0)
* RST_N low until 2 ns
vrst rst_s 0 pwl(0 0 2n 0 2.1n {vdd})
* SLEEP: 1, 0 for the fast wake (edge 30 ns), 1 (edge 70 ns), 0 for the soft wake (edge 110 ns),
* 1 from the edge at 210 ns on
vslp slp_s 0 pwl(0 {vdd} 10.3n {vdd} 10.4n 0 50.3n 0 50.4n {vdd} 90.3n {vdd} 90.4n 0
+ 190.3n 0 190.4n {vdd})
* FAST: 1 for the first wake, 0 for the second
vfst fst_s 0 pwl(0 {vdd} 90.3n {vdd} 90.4n 0)
rclk clk_s clk 50
rrst rst_s rst_n 50
rslp slp_s sleep 50
rfst fst_s fast 50

xdut clk rst_n sleep fast en3 en2 en1 en0 enp ready qen vdd_dut 0 wake_seq
cen3 en3 0 20f
cen2 en2 0 20f
cen1 en1 0 20f
cen0 en0 0 20f
cenp enp 0 20f
crdy ready 0 20f
cqen qen 0 20f

.tran 20p 400n
.save v(vdd_dut) v(clk) v(en3) v(en2) v(en1) v(en0) v(enp) v(ready) v(qen) i(vmeas)

.control
run
let vd = v(vdd_dut)[0]
* check times (ns): 5 (in reset... released at 2 ns), then the middle of each half cycle to
* 245 ns, then 300, 350 and 400 ns with the clock stopped. Expected levels, one vector an output.
compose tk values 5 15 25 35 45 55 65 75 85 95 105 115 125 135 145 155 165 175 185 195 205 215 225 235 245 300 350 399
compose x3 values 0 0 0 1 1 1 1 1 1 0 0 0 0 0 0 0 0 1 1 1 1 1 1 0 0 0 0 0
compose x2 values 0 0 0 1 1 1 1 1 1 0 0 0 0 0 0 1 1 1 1 1 1 1 1 0 0 0 0 0
compose x1 values 0 0 0 1 1 1 1 1 1 0 0 0 0 1 1 1 1 1 1 1 1 1 1 0 0 0 0 0
compose x0 values 0 0 0 1 1 1 1 1 1 0 0 1 1 1 1 1 1 1 1 1 1 1 1 0 0 0 0 0
compose xp values 0 0 0 1 1 1 1 1 1 0 0 1 1 1 1 1 1 1 1 1 1 1 1 0 0 0 0 0
compose xr values 0 0 0 0 1 1 1 1 0 0 0 0 0 0 0 0 0 0 1 1 1 1 0 0 0 0 0 0
compose xq values 0 0 0 0 1 1 1 1 1 0 0 0 0 0 0 0 0 0 1 1 1 1 1 0 0 0 0 0
let seq_spice_checks = 0
let seq_spice_errors = 0
let k = 0
while k < length(tk)
  let tt = tk[k] * 1e-9
  meas tran y3 find v(en3) at=$&tt
  meas tran y2 find v(en2) at=$&tt
  meas tran y1 find v(en1) at=$&tt
  meas tran y0 find v(en0) at=$&tt
  meas tran yp find v(enp) at=$&tt
  meas tran yr find v(ready) at=$&tt
  meas tran yq find v(qen) at=$&tt
  let got = vector(7)
  let want = vector(7)
  let got[0] = y3
  let got[1] = y2
  let got[2] = y1
  let got[3] = y0
  let got[4] = yp
  let got[5] = yr
  let got[6] = yq
  let want[0] = x3[k]
  let want[1] = x2[k]
  let want[2] = x1[k]
  let want[3] = x0[k]
  let want[4] = xp[k]
  let want[5] = xr[k]
  let want[6] = xq[k]
  let j = 0
  while j < 7
    let seq_spice_checks = seq_spice_checks + 1
    let ok = 0
    if want[j] = 1
      if got[j] > 0.9 * vd
        let ok = 1
      end
    else
      if got[j] < 0.1 * vd
        let ok = 1
      end
    end
    if ok = 0
      let seq_spice_errors = seq_spice_errors + 1
      let tnow = tk[k]
      let gj = got[j]
      let wj = want[j]
      echo "mismatch at $&tnow ns, output $&j of EN3 EN2 EN1 EN0 ENP READY QEN: $&gj V, want $&wj"
    end
    let j = j + 1
  end
  let k = k + 1
end
* QEN without glitches (windows start 2 ns after an edge, for the cells' delay): low through
* each wake until READY's falling edge, high from there
* through READY's fall on entry until the edge that opens the headers
meas tran qhi1 max v(qen) from=20.5n to=39.9n
meas tran qhi2 max v(qen) from=92n to=179.9n
meas tran qlo1 min v(qen) from=42n to=89.9n
meas tran qlo2 min v(qen) from=182n to=229.9n
let seq_spice_checks = seq_spice_checks + 4
if qhi1 > 0.1 * vd
  let seq_spice_errors = seq_spice_errors + 1
  echo "QEN rose during the fast wake before READY"
end
if qhi2 > 0.1 * vd
  let seq_spice_errors = seq_spice_errors + 1
  echo "QEN rose during the soft wake before READY"
end
if qlo1 < 0.9 * vd
  let seq_spice_errors = seq_spice_errors + 1
  echo "QEN fell before the edge that opens the headers (first entry)"
end
if qlo2 < 0.9 * vd
  let seq_spice_errors = seq_spice_errors + 1
  echo "QEN fell before the edge that opens the headers (second entry)"
end
meas tran isl avg i(vmeas) from=300n to=400n
let i_seq_sleep_ua = isl * 1e6
print seq_spice_checks seq_spice_errors i_seq_sleep_ua
.endc
.end
