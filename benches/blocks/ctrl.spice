* ctrl block bench

* chgtol 1e-15 C: the logic's nodes hold a few femtocoulombs; with it the step needs no 50 ps cap
* (the same counts with a 0.5 ns cap, in 7,308 Newton iterations where 50 ps took 15,350)
.option chgtol=1e-15
.include $ROOT/build/netlist/ctrl.spice
.include $ROOT/build/netlist/row_decoder.spice
.csparam vddc={vdd}
vsup vdd 0 {vdd}

* clock, QEN and READY
vclk clk_s 0 pulse(0 {vdd} 19.95n 0.1n 0.1n 9.9n 20n)
rclk clk_s clk 50
vqen qen_s 0 pwl(0 0 5n 0 5.1n {vdd})
rqen qen_s qen 50
rready qen_s ready 50
rrbl vdd rbl 50

* CE, WE, A[5:0], D[3:0] as benches/lib/drive.ngs writes them (the macro's stimulus); it also
* writes SLEEP and FAST, which ctrl does not take
vce ces 0 pwl(0 0 1n 0)
vwe wes 0 pwl(0 0 1n 0)
va5 a5s 0 pwl(0 0 1n 0)
va4 a4s 0 pwl(0 0 1n 0)
va3 a3s 0 pwl(0 0 1n 0)
va2 a2s 0 pwl(0 0 1n 0)
va1 a1s 0 pwl(0 0 1n 0)
va0 a0s 0 pwl(0 0 1n 0)
vd3 d3s 0 pwl(0 0 1n 0)
vd2 d2s 0 pwl(0 0 1n 0)
vd1 d1s 0 pwl(0 0 1n 0)
vd0 d0s 0 pwl(0 0 1n 0)
vsl sls 0 pwl(0 0 1n 0)
vfa fas 0 pwl(0 0 1n 0)
rce ces ce 50
rwe wes we 50
ra5 a5s a5 50
ra4 a4s a4 50
ra3 a3s a3 50
ra2 a2s a2 50
ra1 a1s a1 50
ra0 a0s a0 50
rd3 d3s d3 50
rd2 d2s d2 50
rd1 d1s d1 50
rd0 d0s d0 50
rsl sls 0 1meg
rfa fas 0 1meg

* ctrl and its next stages
xctrl clk ce we a5 a4 a3 a2 a1 a0 d3 d2 d1 d0 ready qen rbl rwl ra3 ra2 ra1 ra0 wlen pchb sae
+ cs3 cs2 cs1 cs0 rden wen di3 di2 di1 di0 rstb vdd vdd 0 ctrl
xdec ra3 ra2 ra1 ra0 wlen wl15 wl14 wl13 wl12 wl11 wl10 wl9 wl8 wl7 wl6 wl5 wl4 wl3 wl2 wl1 wl0
+ rwl vdd 0 row_decoder
xmux3 bl15 bl14 bl13 bl12 blb15 blb14 blb13 blb12 cs3 cs2 cs1 cs0 rden wen di3 pchb sbl3 sblb3 vdd vdd 0 colmux_wd
xmux2 bl11 bl10 bl9 bl8 blb11 blb10 blb9 blb8 cs3 cs2 cs1 cs0 rden wen di2 pchb sbl2 sblb2 vdd vdd 0 colmux_wd
xmux1 bl7 bl6 bl5 bl4 blb7 blb6 blb5 blb4 cs3 cs2 cs1 cs0 rden wen di1 pchb sbl1 sblb1 vdd vdd 0 colmux_wd
xmux0 bl3 bl2 bl1 bl0 blb3 blb2 blb1 blb0 cs3 cs2 cs1 cs0 rden wen di0 pchb sbl0 sblb0 vdd vdd 0 colmux_wd
xsa3 sbl3 sblb3 sae rstb do3 vdd 0 sense_amp
xsa2 sbl2 sblb2 sae rstb do2 vdd 0 sense_amp
xsa1 sbl1 sblb1 sae rstb do1 vdd 0 sense_amp
xsa0 sbl0 sblb0 sae rstb do0 vdd 0 sense_amp
cdo3 do3 0 5f
cdo2 do2 0 5f
cdo1 do1 0 5f
cdo0 do0 0 5f

* a column's bit lines: 20 fF each (16 cells' pass-gate junctions and wire), precharged by one
* PMOS a line on PCH_B, as the array's precharge does
.subckt blpair bl blb pchb vdd
cbl bl 0 20f
cblb blb 0 20f
xpc bl pchb vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xpcb blb pchb vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
.ends
xbl0 bl0 blb0 pchb vdd blpair
xbl1 bl1 blb1 pchb vdd blpair
xbl2 bl2 blb2 pchb vdd blpair
xbl3 bl3 blb3 pchb vdd blpair
xbl4 bl4 blb4 pchb vdd blpair
xbl5 bl5 blb5 pchb vdd blpair
xbl6 bl6 blb6 pchb vdd blpair
xbl7 bl7 blb7 pchb vdd blpair
xbl8 bl8 blb8 pchb vdd blpair
xbl9 bl9 blb9 pchb vdd blpair
xbl10 bl10 blb10 pchb vdd blpair
xbl11 bl11 blb11 pchb vdd blpair
xbl12 bl12 blb12 pchb vdd blpair
xbl13 bl13 blb13 pchb vdd blpair
xbl14 bl14 blb14 pchb vdd blpair
xbl15 bl15 blb15 pchb vdd blpair

.control
set noaskquit
let tper = 20e-9
let vh = vddc
let v1 = 0.1 * vddc
let v5 = 0.5 * vddc
let v9 = 0.9 * vddc
let w8 = vector(4)
let w8[0] = 1
let w8[1] = 2
let w8[2] = 4
let w8[3] = 8

* ---- schedule: cycle n's inputs are registered at tc(n) = (n + 1) tper
*   n   0     1     2       3       4       5       6       7       8       9
*   A   63    0     21      42      63      51      14      37      24      0
*   op  idle  read  read    read    read    write   write   write   write   idle
*   D   0     0     0       0       0       0101    1010    0011    1100    0
let ncyc = 10
let ce = vector(ncyc) * 0 + 1
let we = vector(ncyc) * 0
let ad = vector(ncyc) * 0
let dd = vector(ncyc) * 0
let sl = vector(ncyc) * 0
let fa = vector(ncyc) * 0 + 1
let ce[0] = 0
let ad[0] = 63
let ad[1] = 0
let ad[2] = 21
let ad[3] = 42
let ad[4] = 63
let we[5] = 1
let ad[5] = 51
let dd[5] = 5
let we[6] = 1
let ad[6] = 14
let dd[6] = 10
let we[7] = 1
let ad[7] = 37
let dd[7] = 3
let we[8] = 1
let ad[8] = 24
let dd[8] = 12
let ce[9] = 0
source $ROOT/benches/lib/drive.ngs
save clk wlen cs3 cs2 cs1 cs0 ra3 ra2 ra1 ra0 di3 di2 di1 di0
save bl15 bl14 bl13 bl12 bl11 bl10 bl9 bl8 bl7 bl6 bl5 bl4 bl3 bl2 bl1 bl0
save blb15 blb14 blb13 blb12 blb11 blb10 blb9 blb8 blb7 blb6 blb5 blb4 blb3 blb2 blb1 blb0
save wl15 wl14 wl13 wl12 wl11 wl10 wl9 wl8 wl7 wl6 wl5 wl4 wl3 wl2 wl1 wl0
tran 10p 220n 0 0.5n

set cs_errors = 0
set cs_checked = 0
set bit_errors = 0
set bits_checked = 0
set line_errors = 0
set lines_checked = 0
let n = 0
while n < ncyc
  let tc = (n + 1) * tper
  let tn = tc + tper
  let sel = ad[n] % 4
  let row = floor(ad[n] / 4)
  let word = ad[n]
  let errors = $cs_errors
  let checked = $cs_checked

  * the window opens at the addressed word line's rise in an access (each row is accessed
  * once), 1 ns after the edge when idle
  let t1 = tc + 1e-9
  if ce[n] > 0
    let tr = -1
    meas tran tr when v(wl$&row)=$&v5 rise=1
    let t1 = tr
  end
  let inside = 1
  if ( ( t1 < tc ) | ( t1 > tn - 1e-9 ) )
    echo "ctrl: cycle $&n: word line $&row did not rise within the cycle"
    let inside = 0
  else
    let j = 0
    foreach cs cs0 cs1 cs2 cs3
      let mx = -1
      let mn = -1
      meas tran mx max v($cs) from=$&t1 to=$&tn
      meas tran mn min v($cs) from=$&t1 to=$&tn
      if ( ( mx > -0.5 ) & ( mn > -0.5 ) )
        let checked = checked + 1
      end
      if ( ( ce[n] > 0 ) & ( j = sel ) )
        if mn < v9
          echo "ctrl: cycle $&n, word $&word: $cs, selected, falls to $&mn V"
          let errors = errors + 1
        end
      else
        if mx > v1
          echo "ctrl: cycle $&n, word $&word: $cs, not selected, rises to $&mx V"
          let errors = errors + 1
        end
      end
      let j = j + 1
    end
  end
  set cs_errors = "$&errors"
  set cs_checked = "$&checked"

  * registered row address and data, 1 ns after the word line's rise
  if ( ( ce[n] > 0 ) & ( inside > 0 ) )
    let errors = $bit_errors
    let checked = $bits_checked
    let ts = t1 + 1e-9
    let j = 0
    foreach bit ra0 ra1 ra2 ra3
      let vb = -1
      meas tran vb find v($bit) at=$&ts
      let want = floor(row / w8[j]) % 2
      let checked = checked + 1
      if abs(vb - want * vddc) > v5
        echo "ctrl: cycle $&n, word $&word: $bit at $&vb V, expected $&want"
        let errors = errors + 1
      end
      let j = j + 1
    end
    let j = 0
    foreach bit di0 di1 di2 di3
      let vb = -1
      meas tran vb find v($bit) at=$&ts
      let want = floor(dd[n] / w8[j]) % 2
      let checked = checked + 1
      if abs(vb - want * vddc) > v5
        echo "ctrl: cycle $&n, word $&word: $bit at $&vb V, expected $&want"
        let errors = errors + 1
      end
      let j = j + 1
    end
    set bit_errors = "$&errors"
    set bits_checked = "$&checked"

    * bit lines: a write pulls one line of the addressed column of each bit, nothing else moves
    let errors = $line_errors
    let checked = $lines_checked
    let c = 0
    while c < 16
      let bit = floor(c / 4)
      let want = floor(dd[n] / w8[bit]) % 2
      let written = 0
      if ( ( we[n] > 0 ) & ( c % 4 = sel ) )
        let written = 1
      end
      let mbl = -1
      let mblb = -1
      meas tran mbl min v(bl$&c) from=$&t1 to=$&tn
      meas tran mblb min v(blb$&c) from=$&t1 to=$&tn
      if ( ( mbl > -0.5 ) & ( mblb > -0.5 ) )
        let checked = checked + 2
      end
      let low_bl = written * (1 - want)
      let low_blb = written * want
      if ( ( ( low_bl > 0 ) & ( mbl > v1 ) ) | ( ( low_bl = 0 ) & ( mbl < v5 ) ) )
        echo "ctrl: cycle $&n, word $&word: BL[$&c] reaches $&mbl V, written low $&low_bl"
        let errors = errors + 1
      end
      if ( ( ( low_blb > 0 ) & ( mblb > v1 ) ) | ( ( low_blb = 0 ) & ( mblb < v5 ) ) )
        echo "ctrl: cycle $&n, word $&word: BLB[$&c] reaches $&mblb V, written low $&low_blb"
        let errors = errors + 1
      end
      let c = c + 1
    end
    set line_errors = "$&errors"
    set lines_checked = "$&checked"
  end
  let n = n + 1
end

* every check that was not made counts as an error: 4 column selects a cycle, 8 register bits
* and 32 bit lines an access
let cs_errors = $cs_errors + 4 * ncyc - $cs_checked
let cs_checked = $cs_checked
let bit_errors = $bit_errors + 8 * 8 - $bits_checked
let bits_checked = $bits_checked
let line_errors = $line_errors + 8 * 32 - $lines_checked
let lines_checked = $lines_checked
print cs_errors cs_checked bit_errors bits_checked line_errors lines_checked
.endc
.end
