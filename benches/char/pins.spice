* suksleep characterisation: setup and hold times of the input pins A[5:0], D[3:0], WE, CE and
* SLEEP, by bisection (outside CI: char/char.toml, make char; docs/char.md).
*
* Where the pins go (build/netlist/suksleep.spice): A, D, WE and CE reach nothing but ctrl, and in
* ctrl nothing but its registers (A, D, WE straight into a dffr's D; CE through NAND(CE, READY)
* and an inverter into the GO register); SLEEP reaches nothing but the sequencer (wake_seq, kit
* cells: mux2 / a221oi / o21bai into its three dfrtp state flops). CLK reaches ctrl (two
* inverters, clki, into the registers) and the sequencer. So the deck holds the macro without
* its 16 column tiles: the sequencer, hdr_drv, per_hdr (VDDP as in the macro), ctrl, the row
* decoder, the drawn replica column (extracted, so that TRIP ends WLEN as in the macro), the
* four colmux_wd and sense amplifiers, iso and sleep_hold, with the top's wire loads; each
* column tile is replaced by its loads: its precharge cell and 20 fF on each bit line, its 2
* pass gates on every word line (16 columns: m=16 at the middle and at the far end of a
* 50 um line, as in benches/blocks/row_decoder.spice), its header gates on EN_B[3:0] (as in
* benches/blocks/hdr_drv.spice). The supply comes through the package; every input from {vdd}
* through 50 ohm with 100 ps edges; Q and READY drive 10 fF (benches/lib/macro.spice).
*
* One trial is one transient of 19 clock edges (50 MHz; rising 50% at En = 20 ns * (n + 1)),
* from reset (asleep). Every input has its own offset x in each of its four tests, so one
* transient tries every input's four tests at once:
*   SLEEP  1 -> 0 at E1 - x  setup, fast wake: right if READY = 1 at E1 + 19 ns
*          0 -> 1 at E11 - x setup, entry:     right if READY = 0 at E11 + 19 ns
*          1 -> 0 at E14 + x hold, stay asleep: right if READY = 0 at E14 + 19 ns
*          0 -> 1 at E17 + x hold, stay awake:  right if READY = 1 at E17 + 19 ns
*          (READY is launched on the falling edge after the state flop's edge: it shows the
*          state taken; settle edges between the tests put the state back whatever happened)
*   A, D, WE, CE (0 until E3)
*          0 -> 1 at E3 - x  setup rise: right if the register's Q is 1
*          1 -> 0 at E5 - x  setup fall: right if Q is 0
*          0 -> 1 at E7 + x  hold rise:  right if Q is 0 (the old value kept)
*          1 -> 0 at E9 + x  hold fall:  right if Q is 1
*          Q is judged at VDDP / 2, both at CLKD's rise after the edge (when ctrl uses the
*          registers: CLKD starts WLEN, RA and CS must be there) and 1 ns before the next edge.
*          The edges between the tests (E4, E6, E8) take the settled value, so each test starts
*          from the right old value.
* x is the time from the input's 50% to CLK's 50%, both at their sources. Setup time is the
* least x right in the setup test, hold time the least x right in the hold test (either may be
* negative). For each input and test: a check of both ends of [-1, 1.56] ns (the end at 1.56 ns
* right, at -1 ns wrong), then 8 bisection steps (2.56 ns / 256 = 10 ps); the figure is the
* upper end, the least offset found right. A bracket whose ends do not hold gives 9999 and the
* run fails. A transient that stops short fails the run.
* Prints setup_ps and hold_ps of each input (worst of rise and fall), of each group (a: A[5:0],
* d: D[3:0], we, ce) and overall (setup_ps, hold_ps); SLEEP's apart: sleep_setup_wake_ps (SLEEP
* falling, E1), sleep_setup_entry_ps (rising, E11), sleep_hold_asleep_ps (falling after E14),
* sleep_hold_awake_ps (rising after E17), and the worst of each kind, sleep_setup_ps and
* sleep_hold_ps; trials, and brackets_bad.

.csparam vddc={vdd}

.include $ROOT/benches/package.spice
.include $ROOT/build/netlist/wake_seq.spice
.include $ROOT/build/netlist/ctrl.spice

Vsup vsrc 0 {vdd}

* ---- inputs: CLK pulse as in benches/lib/macro.spice; the others piecewise linear, written below
Vclk clks 0 PULSE(0 {vdd} 19.95n 0.1n 0.1n 9.9n 20n)
Rclk clks clk 50
Vce ces 0 PWL(0 0 1n 0)
Rce ces ce 50
Vwe wes 0 PWL(0 0 1n 0)
Rwe wes we 50
Va0 a0s 0 PWL(0 0 1n 0)
Ra0 a0s a0 50
Va1 a1s 0 PWL(0 0 1n 0)
Ra1 a1s a1 50
Va2 a2s 0 PWL(0 0 1n 0)
Ra2 a2s a2 50
Va3 a3s 0 PWL(0 0 1n 0)
Ra3 a3s a3 50
Va4 a4s 0 PWL(0 0 1n 0)
Ra4 a4s a4 50
Va5 a5s 0 PWL(0 0 1n 0)
Ra5 a5s a5 50
Vd0 d0s 0 PWL(0 0 1n 0)
Rd0 d0s d0 50
Vd1 d1s 0 PWL(0 0 1n 0)
Rd1 d1s d1 50
Vd2 d2s 0 PWL(0 0 1n 0)
Rd2 d2s d2 50
Vd3 d3s 0 PWL(0 0 1n 0)
Rd3 d3s d3 50
Vsl sls 0 PWL(0 {vdd} 1n {vdd})
Rsl sls sleep 50
* FAST = 1: every wake here is a fast wake
Vfa fas 0 {vdd}
Rfa fas fast 50
* reset: held low through the operating point, released at 5 ns
Vrst rsts 0 PWL(0 0 5n 0 5.1n {vdd})
Rrst rsts rst_n 50
Cq3 q3 0 10f
Cq2 q2 0 10f
Cq1 q1 0 10f
Cq0 q0 0 10f
Crdy ready 0 10f

* ---- the macro's periphery, connected as in cells/suksleep.sch
xwake clk rst_n sleep fast en3 en2 en1 en0 enp ready qen vdd 0 wake_seq
xhdrdrv en3 en2 en1 en0 enp qen enb3 enb2 enb1 enb0 enpb enpmb qenb vdd 0 hdr_drv
xphdr vdd vddp enpb enpmb per_hdr
xiso qen qenb do3 do2 do1 do0 q3 q2 q1 q0 wl15 wl14 wl13 wl12 wl11 wl10 wl9 wl8 wl7 wl6 wl5
+ wl4 wl3 wl2 wl1 wl0 rwl pchb cs3 cs2 cs1 cs0 vdd 0 iso
xctrl clk ce we a5 a4 a3 a2 a1 a0 d3 d2 d1 d0 ready qen rbl rwl ra3 ra2 ra1 ra0 wlen pchb sae cs3
+ cs2 cs1 cs0 rden wen di3 di2 di1 di0 rstb vddp vdd 0 ctrl
xdec ra3 ra2 ra1 ra0 wlen wl15 wl14 wl13 wl12 wl11 wl10 wl9 wl8 wl7 wl6 wl5 wl4 wl3 wl2 wl1
+ wl0 rwl vddp 0 row_decoder
xrep rbl rwl wl15 wl14 wl13 wl12 wl11 wl10 wl9 wl8 wl7 wl6 wl5 wl4 wl3 wl2 wl1 wl0 pchb enb3
+ enb2 enb1 enb0 vdd 0 replica_col
xmux3 bl15 bl14 bl13 bl12 blb15 blb14 blb13 blb12 cs3 cs2 cs1 cs0 rden wen di3 pchb sbl3 sblb3 vddp vdd 0 colmux_wd
xmux2 bl11 bl10 bl9 bl8 blb11 blb10 blb9 blb8 cs3 cs2 cs1 cs0 rden wen di2 pchb sbl2 sblb2 vddp vdd 0 colmux_wd
xmux1 bl7 bl6 bl5 bl4 blb7 blb6 blb5 blb4 cs3 cs2 cs1 cs0 rden wen di1 pchb sbl1 sblb1 vddp vdd 0 colmux_wd
xmux0 bl3 bl2 bl1 bl0 blb3 blb2 blb1 blb0 cs3 cs2 cs1 cs0 rden wen di0 pchb sbl0 sblb0 vddp vdd 0 colmux_wd
xsa3 sbl3 sblb3 sae rstb do3 vddp 0 sense_amp
xsa2 sbl2 sblb2 sae rstb do2 vddp 0 sense_amp
xsa1 sbl1 sblb1 sae rstb do1 vddp 0 sense_amp
xsa0 sbl0 sblb0 sae rstb do0 vddp 0 sense_amp
xhold enpb vddp sbl3 sbl2 sbl1 sbl0 sblb3 sblb2 sblb1 sblb0 0 sleep_hold
* the top's wire loads (scripts/place_top.py)
Cw_rwl rwl 0 12f
Cw_pchb pchb 0 5f
Cw_enpb enpb 0 5f
Cw_enpmb enpmb 0 5f
Cw_cs3 cs3 0 10f
Cw_cs2 cs2 0 10f
Cw_cs1 cs1 0 10f
Cw_cs0 cs0 0 10f
Cw_do3 do3 0 3f
Cw_do2 do2 0 3f
Cw_do1 do1 0 3f
Cw_do0 do0 0 3f
Cw_qen qen 0 5f
Cw_qenb qenb 0 10f
Cw_wlen wlen 0 5f
Cw_sae sae 0 8f

* ---- the 16 column tiles' loads
* one column's bit-line pair: its precharge cell (on PCH_B, VVDD at VDD) and 20 fF a line
.subckt colload bl blb pchb vdd
xpre bl blb pchb vdd vdd precharge
cbl bl 0 20f
cblb blb 0 20f
.ends
xcl0 bl0 blb0 pchb vdd colload
xcl1 bl1 blb1 pchb vdd colload
xcl2 bl2 blb2 pchb vdd colload
xcl3 bl3 blb3 pchb vdd colload
xcl4 bl4 blb4 pchb vdd colload
xcl5 bl5 blb5 pchb vdd colload
xcl6 bl6 blb6 pchb vdd colload
xcl7 bl7 blb7 pchb vdd colload
xcl8 bl8 blb8 pchb vdd colload
xcl9 bl9 blb9 pchb vdd colload
xcl10 bl10 blb10 pchb vdd colload
xcl11 bl11 blb11 pchb vdd colload
xcl12 bl12 blb12 pchb vdd colload
xcl13 bl13 blb13 pchb vdd colload
xcl14 bl14 blb14 pchb vdd colload
xcl15 bl15 blb15 pchb vdd colload
* a word line across 16 columns: wire in two segments, 16 pass-gate pairs' gates at each
.subckt wlload near
r1 near mid 22
c1 mid 0 5f
xpg1 0 mid 0 0 sky130_fd_pr__nfet_01v8 L=0.3 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=16
r2 mid far 22
c2 far 0 5f
xpg2 0 far 0 0 sky130_fd_pr__nfet_01v8 L=0.3 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=16
.ends
xwl0 wl0 wlload
xwl1 wl1 wlload
xwl2 wl2 wlload
xwl3 wl3 wlload
xwl4 wl4 wlload
xwl5 wl5 wlload
xwl6 wl6 wlload
xwl7 wl7 wlload
xwl8 wl8 wlload
xwl9 wl9 wlload
xwl10 wl10 wlload
xwl11 wl11 wlload
xwl12 wl12 wlload
xwl13 wl13 wlload
xwl14 wl14 wlload
xwl15 wl15 wlload
xwlr rwl wlload
* the 16 columns' headers (VVDD on VDD: idle) and their header-line wire (16 tiles of the
* extracted col_tile: 1.88, 1.54, 1.95, 2.10 fF a tile on EN_B[0..3])
xhd0 vdd vdd enb3 enb2 enb1 enb0 header
xhd1 vdd vdd enb3 enb2 enb1 enb0 header
xhd2 vdd vdd enb3 enb2 enb1 enb0 header
xhd3 vdd vdd enb3 enb2 enb1 enb0 header
xhd4 vdd vdd enb3 enb2 enb1 enb0 header
xhd5 vdd vdd enb3 enb2 enb1 enb0 header
xhd6 vdd vdd enb3 enb2 enb1 enb0 header
xhd7 vdd vdd enb3 enb2 enb1 enb0 header
xhd8 vdd vdd enb3 enb2 enb1 enb0 header
xhd9 vdd vdd enb3 enb2 enb1 enb0 header
xhd10 vdd vdd enb3 enb2 enb1 enb0 header
xhd11 vdd vdd enb3 enb2 enb1 enb0 header
xhd12 vdd vdd enb3 enb2 enb1 enb0 header
xhd13 vdd vdd enb3 enb2 enb1 enb0 header
xhd14 vdd vdd enb3 enb2 enb1 enb0 header
xhd15 vdd vdd enb3 enb2 enb1 enb0 header
cw0 enb0 0 30f
cw1 enb1 0 25f
cw2 enb2 0 31f
cw3 enb3 0 34f

* as the macro benches: gmin stepping by at most a factor of 2 for the sleep point
.option gmin=1e-15 klu bypass=1 gminfactor=2
.save v(clk) v(ready) v(vddp) v(vdd) v(xctrl.clkd) v(xctrl.go) v(xctrl.we_q) v(xctrl.a0) v(xctrl.a1)
.save v(xctrl.a2) v(xctrl.a3) v(xctrl.a4) v(xctrl.a5) v(di0) v(di1) v(di2) v(di3) v(wlen) v(rbl)

.control
set noaskquit
* the sourced scripts find the project's files through this variable
set charroot = $ROOT
let tper = 20e-9
let vh = vddc
let tstop = 19 * tper + 1e-9
let nin = 13
* inputs 0..11 into ctrl's registers (CE, WE, A0..A5, D0..D3), 12 SLEEP; tests 0 setup rise,
* 1 setup fall, 2 hold rise, 3 hold fall; bracket k = 4 * input + test
let nbr = 4 * nin
let lo = vector(nbr) * 0 - 1e-9
let hi = vector(nbr) * 0 + 1.56e-9
let bad = vector(nbr) * 0
let xo = vector(nbr)
let okv = vector(nbr)
let trials = 0
* step -2: every offset at the upper end (all right); -1: at the lower end (all wrong); 0..7 bisect
let step = -2
while step < 8
  if step = -2
    let xo = hi
  end
  if step = -1
    let xo = lo
  end
  if step >= 0
    let xo = (lo + hi) / 2
  end
  source $ROOT/benches/char/pins_drive.ngs
  tran 20p $&tstop 0 100p
  let trials = trials + 1
  if length(time) < 2
    echo "pins: trial $&trials did not run"
    quit 1
  end
  let tend = time[length(time) - 1]
  if tend < tstop - 1e-12
    echo "pins: trial $&trials stopped at $&tend s"
    quit 1
  end
  source $ROOT/benches/char/pins_judge.ngs
  if step = -2
    let bad = bad + 1 - okv
  end
  if step = -1
    let bad = bad + okv
  end
  if step < 0
    let k = 0
    while k < nbr
      let ok1 = okv[k]
      if step = -2
        if ok1 = 0
          echo "pins: bracket $&k wrong at the upper end"
        end
      else
        if ok1 = 1
          echo "pins: bracket $&k right at the lower end"
        end
      end
      let k = k + 1
    end
  end
  if step >= 0
    let hi = okv * xo + (1 - okv) * hi
    let lo = okv * lo + (1 - okv) * xo
  end
  let nright = mean(okv) * nbr
  echo "pins: step $&step, $&nright of $&nbr tests right"
  setplot const
  destroy all
  let step = step + 1
end
let nbad = mean(bad) * nbr
let hps = hi * 1e12 + bad * 9999
* per input: worst of rise and fall, setup and hold
let k = 0
let su = vector(nin)
let ho = vector(nin)
while k < nin
  let su[k] = max(hps[4 * k], hps[4 * k + 1])
  let ho[k] = max(hps[4 * k + 2], hps[4 * k + 3])
  let k = k + 1
end
let setup_ce_ps = su[0]
let hold_ce_ps = ho[0]
let setup_we_ps = su[1]
let hold_we_ps = ho[1]
let setup_a0_ps = su[2]
let setup_a1_ps = su[3]
let setup_a2_ps = su[4]
let setup_a3_ps = su[5]
let setup_a4_ps = su[6]
let setup_a5_ps = su[7]
let hold_a0_ps = ho[2]
let hold_a1_ps = ho[3]
let hold_a2_ps = ho[4]
let hold_a3_ps = ho[5]
let hold_a4_ps = ho[6]
let hold_a5_ps = ho[7]
let setup_d0_ps = su[8]
let setup_d1_ps = su[9]
let setup_d2_ps = su[10]
let setup_d3_ps = su[11]
let hold_d0_ps = ho[8]
let hold_d1_ps = ho[9]
let hold_d2_ps = ho[10]
let hold_d3_ps = ho[11]
let setup_a_ps = max(max(max(su[2], su[3]), max(su[4], su[5])), max(su[6], su[7]))
let hold_a_ps = max(max(max(ho[2], ho[3]), max(ho[4], ho[5])), max(ho[6], ho[7]))
let setup_d_ps = max(max(su[8], su[9]), max(su[10], su[11]))
let hold_d_ps = max(max(ho[8], ho[9]), max(ho[10], ho[11]))
let setup_ps = max(max(setup_a_ps, setup_d_ps), max(su[0], su[1]))
let hold_ps = max(max(hold_a_ps, hold_d_ps), max(ho[0], ho[1]))
let sleep_setup_wake_ps = hps[48]
let sleep_setup_entry_ps = hps[49]
let sleep_hold_asleep_ps = hps[50]
let sleep_hold_awake_ps = hps[51]
let sleep_setup_ps = su[12]
let sleep_hold_ps = ho[12]
let k = 0
while k < nbr
  let kin = floor(k / 4)
  let kt = k % 4
  let hk = hps[k]
  echo "bracket input $&kin test $&kt: $&hk ps"
  let k = k + 1
end
echo "setup_ce_ps = $&setup_ce_ps"
echo "hold_ce_ps = $&hold_ce_ps"
echo "setup_we_ps = $&setup_we_ps"
echo "hold_we_ps = $&hold_we_ps"
echo "setup_a0_ps = $&setup_a0_ps"
echo "setup_a1_ps = $&setup_a1_ps"
echo "setup_a2_ps = $&setup_a2_ps"
echo "setup_a3_ps = $&setup_a3_ps"
echo "setup_a4_ps = $&setup_a4_ps"
echo "setup_a5_ps = $&setup_a5_ps"
echo "hold_a0_ps = $&hold_a0_ps"
echo "hold_a1_ps = $&hold_a1_ps"
echo "hold_a2_ps = $&hold_a2_ps"
echo "hold_a3_ps = $&hold_a3_ps"
echo "hold_a4_ps = $&hold_a4_ps"
echo "hold_a5_ps = $&hold_a5_ps"
echo "setup_d0_ps = $&setup_d0_ps"
echo "setup_d1_ps = $&setup_d1_ps"
echo "setup_d2_ps = $&setup_d2_ps"
echo "setup_d3_ps = $&setup_d3_ps"
echo "hold_d0_ps = $&hold_d0_ps"
echo "hold_d1_ps = $&hold_d1_ps"
echo "hold_d2_ps = $&hold_d2_ps"
echo "hold_d3_ps = $&hold_d3_ps"
echo "setup_a_ps = $&setup_a_ps"
echo "hold_a_ps = $&hold_a_ps"
echo "setup_d_ps = $&setup_d_ps"
echo "hold_d_ps = $&hold_d_ps"
echo "setup_ps = $&setup_ps"
echo "hold_ps = $&hold_ps"
echo "sleep_setup_wake_ps = $&sleep_setup_wake_ps"
echo "sleep_setup_entry_ps = $&sleep_setup_entry_ps"
echo "sleep_hold_asleep_ps = $&sleep_hold_asleep_ps"
echo "sleep_hold_awake_ps = $&sleep_hold_awake_ps"
echo "sleep_setup_ps = $&sleep_setup_ps"
echo "sleep_hold_ps = $&sleep_hold_ps"
echo "trials = $&trials"
echo "brackets_bad = $&nbad"
if nbad > 0
  echo "pins: $&nbad brackets whose ends did not hold"
  quit 1
end
.endc
.end
