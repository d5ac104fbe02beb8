* sense_amp offset bench: the input at which one mismatch sample's decision turns over
* One transient of seven reads, 2.5 ns apart, each through a real colmux_wd (column 0 selected):
* PCH_B low precharges the sense lines, its release 0.3 ns before SAE's rise lets BL[0] - BLB[0]
* through the mux, SAE stays high 1.2 ns, and DO is read 0.8 ns after SAE's fall, held by the
* output latch, 0.2 ns before the next read's release. The transient halts there; the next read's input is set by bisection on the
* flip point between -64 and +64 mV (1 mV after seven reads) and the run resumes, so every read
* starts from the amplifier's own reset. One bit line is pulled below {vdd} by abs(dv), as a
* read does; dv > 0 (BL[0] high) must read 1. DO drives iso's NAND input (its two gates).
* Prints offset_mv (the flip point; 999 or -999 when it lies outside the range),
* reads_undecided (reads whose DO sat between 10 % and 90 % of the supply when judged) and
* reads_judged.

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
