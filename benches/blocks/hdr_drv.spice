* hdr_drv block bench: finger-line and periphery-header edges into their real loads
* EN[3:0], ENP and QEN step low -> high (headers close, EN_B falls) at 2 ns, and back at 22 ns,
* from {vdd} through 50 ohm with 100 ps edges. Loads: 17 finger-0 gates (0.42 x 1 um) + 20 fF;
* 17 finger gates (0.5 x 0.15 um) + 20 fF on each of EN_B[1..3]; per_hdr on ENP_B with 1 pF of
* periphery capacitance on VDDP (estimate); 22 clamp gates (0.42 x 0.15) + 10 fF on QEN_B.
vsup vdd 0 {vdd}
vin in 0 pwl(0 0 2n 0 2.1n {vdd} 22n {vdd} 22.1n 0)
ren0 in en0 50
ren1 in en1 50
ren2 in en2 50
ren3 in en3 50
renp in enp 50
rqen in qen 50
xdut en3 en2 en1 en0 enp qen enb3 enb2 enb1 enb0 enpb qenb vdd 0 hdr_drv
* finger-0 gates of 17 column headers (source, drain, well on VDD: header idle)
xg0 vdd enb0 vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=0.42 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 m=17
xg1 vdd enb1 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.5 nf=1 ad=0.15 as=0.15 pd=1.58 ps=1.58 m=17
xg2 vdd enb2 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.5 nf=1 ad=0.15 as=0.15 pd=1.58 ps=1.58 m=17
xg3 vdd enb3 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.5 nf=1 ad=0.15 as=0.15 pd=1.58 ps=1.58 m=17
cw0 enb0 0 20f
cw1 enb1 0 20f
cw2 enb2 0 20f
cw3 enb3 0 20f
xph vddh vddp enpb enpb per_hdr
cvddp vddp 0 1p
xcl 0 qenb 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 m=22
cwq qenb 0 10f
vmh vdd vddh 0
.ic v(vddp)=0
.tran 5p 42n
.control
run
let vd = v(vdd)[0]
let v9 = 0.9*vd
let v1 = 0.1*vd
let v5 = 0.5*vd
meas tran tf0 trig v(enb0) val=$&v9 fall=1 targ v(enb0) val=$&v1 fall=1
meas tran tr0 trig v(enb0) val=$&v1 rise=1 targ v(enb0) val=$&v9 rise=1
meas tran tf1 trig v(enb1) val=$&v9 fall=1 targ v(enb1) val=$&v1 fall=1
meas tran tr1 trig v(enb1) val=$&v1 rise=1 targ v(enb1) val=$&v9 rise=1
meas tran tf3 trig v(enb3) val=$&v9 fall=1 targ v(enb3) val=$&v1 fall=1
meas tran tr3 trig v(enb3) val=$&v1 rise=1 targ v(enb3) val=$&v9 rise=1
meas tran tfp trig v(enpb) val=$&v9 fall=1 targ v(enpb) val=$&v1 fall=1
meas tran tup trig v(in) val=$&v5 rise=1 targ v(vddp) val=$&v9 rise=1
meas tran tfq trig v(qenb) val=$&v9 fall=1 targ v(qenb) val=$&v1 fall=1
meas tran ipk max i(vmh) from=2n to=20n
let t_en0_fall_ns = tf0*1e9
let t_en0_rise_ns = tr0*1e9
let t_en1_fall_ns = tf1*1e9
let t_en1_rise_ns = tr1*1e9
let t_en3_fall_ns = tf3*1e9
let t_en3_rise_ns = tr3*1e9
let t_enp_fall_ns = tfp*1e9
let t_vddp_up_ns = tup*1e9
let t_qen_fall_ns = tfq*1e9
let vddp_inrush_ma = ipk*1e3
print t_en0_fall_ns t_en0_rise_ns t_en1_fall_ns t_en1_rise_ns t_en3_fall_ns t_en3_rise_ns
print t_enp_fall_ns t_vddp_up_ns vddp_inrush_ma t_qen_fall_ns
.endc
.end
