* sense amplifier offset bench

.csparam vddc={vdd}
vsup vdd 0 {vdd}

* reset, column select: on before the first read
vrst rst_s 0 pwl(0 0 0.3n 0 0.4n {vdd})
rrst rst_s rstb 50
vcs cs_s 0 pwl(0 0 0.2n 0 0.3n {vdd})
rcs cs_s cs0 50
rrd cs_s rden 50

* PCH_B released 0.6 ns into each 2.5 ns read, back 0.9 ns later; SAE from 0.9 to 2.1 ns
vpch pch_s 0 pulse(0 {vdd} 0.55n 0.1n 0.1n 0.8n 2.5n)
rpch pch_s pchb 50
vsae sae_s 0 pulse(0 {vdd} 0.85n 0.1n 0.1n 1.1n 2.5n)
rsae sae_s sae 50
cwsae sae 0 8f

* bit lines: set between reads by the control section
vbl bl_s 0 dc {vdd}
vblb blb_s 0 dc {vdd}
rbl bl_s bl0 50
rblb blb_s blb0 50
cbl bl0 0 20f
cblb blb0 0 20f
xmux vdd vdd vdd bl0 vdd vdd vdd blb0 0 0 0 cs0 rden 0 0 pchb sbl sblb vdd vdd 0 colmux_wd

* the amplifier; DO into iso's NAND input and 5 fF of wire
xsa sbl sblb sae rstb do vdd 0 sense_amp
cdo do 0 5f
xnd 0 do 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xpd vdd do vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* the amplifier's nodes hold a few fC: their own charge, not chgtol's default 1e-14 C, sets the
* time step there (as in the function bench); without it a run took six times as long
.option chgtol=1e-15
.save v(do) v(sae) v(sbl) v(sblb)
.control
set noaskquit
* each tran makes a new plot: what lives across the halts is kept in shell variables
let v90 = 0.9*vddc
let v10 = 0.1*vddc
set vh = "$&vddc"
set v90 = "$&v90"
set v10 = "$&v10"
set lo = -0.064
set hi = 0.064
set nund = 0
set k = 0
while $k < 7
  * this read's input: the middle of the bracket, on one bit line
  let dv = ($lo + $hi)/2
  let vb = $vh - (abs(dv) - dv)/2
  let vbb = $vh - (abs(dv) + dv)/2
  set dv = "$&dv"
  alter vbl dc = $&vb
  alter vblb dc = $&vbb
  * halt 0.8 ns after this read's SAE falls: near the flip point at sf, -40 C the latch took
  * about 1 ns to decide and the output latch 0.3 ns more
  let tj = 2.9e-9 + 2.5e-9*$k
  if $k = 0
    stop when time > $&tj
    tran 5p 20n 0 20p
  else
    delete all
    stop when time > $&tj
    resume
  end
  let dn = v(do)[length(v(do)) - 1]
  if dn gt $v90
    set hi = $dv
  else
    set lo = $dv
  end
  let und = (dn gt $v10) * (dn lt $v90)
  let n = $nund + und
  set nund = "$&n"
  let n = $k + 1
  set k = "$&n"
end
let offset_mv = 500*($lo + $hi)
if $hi ge 0.064
  let offset_mv = 999
end
if $lo le -0.064
  let offset_mv = -999
end
let reads_undecided = $nund
let reads_judged = $k
print offset_mv reads_undecided reads_judged
.endc
.end
