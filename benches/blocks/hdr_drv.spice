* header driver bench

vsup vdd 0 {vdd}
vin in 0 pwl(0 0 2n 0 2.1n {vdd} 22n {vdd} 22.1n 0)
ren0 in en0 50
ren1 in en1 50
ren2 in en2 50
ren3 in en3 50
renp in enp 50
rqen in qen 50
xdut en3 en2 en1 en0 enp qen enb3 enb2 enb1 enb0 enpb enpmb qenb vdd 0 hdr_drv

* column headers, idle
xh0 vdd vdd enb3 enb2 enb1 enb0 header
xh1 vdd vdd enb3 enb2 enb1 enb0 header
xh2 vdd vdd enb3 enb2 enb1 enb0 header
xh3 vdd vdd enb3 enb2 enb1 enb0 header
xh4 vdd vdd enb3 enb2 enb1 enb0 header
xh5 vdd vdd enb3 enb2 enb1 enb0 header
xh6 vdd vdd enb3 enb2 enb1 enb0 header
xh7 vdd vdd enb3 enb2 enb1 enb0 header
xh8 vdd vdd enb3 enb2 enb1 enb0 header
xh9 vdd vdd enb3 enb2 enb1 enb0 header
xh10 vdd vdd enb3 enb2 enb1 enb0 header
xh11 vdd vdd enb3 enb2 enb1 enb0 header
xh12 vdd vdd enb3 enb2 enb1 enb0 header
xh13 vdd vdd enb3 enb2 enb1 enb0 header
xh14 vdd vdd enb3 enb2 enb1 enb0 header
xh15 vdd vdd enb3 enb2 enb1 enb0 header
xh16 vdd vdd enb3 enb2 enb1 enb0 header

* header-line wire: 17 tiles of the extracted col_tile (1.88, 1.54, 1.95 and 2.10 fF a tile on
* EN_B[0..3], coupling to the other lines counted to ground)
cw0 enb0 0 32f
cw1 enb1 0 26f
cw2 enb2 0 33f
cw3 enb3 0 36f

* periphery header and sleep pull-downs; VDDP from 0 V, its supply metered
xph vddh vddp enpb enpmb per_hdr
vmh vdd vddh 0
cvddp vddp 0 1p
xsh enpb vddp sbl3 sbl2 sbl1 sbl0 sblb3 sblb2 sblb1 sblb0 0 sleep_hold
csl0 sbl0 0 13f
csl1 sbl1 0 13f
csl2 sbl2 0 13f
csl3 sbl3 0 13f
cslb0 sblb0 0 13f
cslb1 sblb1 0 13f
cslb2 sblb2 0 13f
cslb3 sblb3 0 13f
cwenp enpb 0 5f
cwenpm enpmb 0 5f

* isolation: its clamps on QEN_B, the lines they clamp held low, Q into 10 fF
xiso qen qenb 0 0 0 0 q3 q2 q1 q0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 vdd 0 iso
cq0 q0 0 10f
cq1 q1 0 10f
cq2 q2 0 10f
cq3 q3 0 10f
cwqen qenb 0 10f

.ic v(vddp)=0 v(sbl0)=0 v(sbl1)=0 v(sbl2)=0 v(sbl3)=0 v(sblb0)=0 v(sblb1)=0 v(sblb2)=0 v(sblb3)=0
.tran 5p 42n
.control
run
let vd = v(vdd)[0]
let v9 = 0.9*vd
let v1 = 0.1*vd
let v5 = 0.5*vd
meas tran tf0 trig v(enb0) val=$&v9 fall=1 targ v(enb0) val=$&v1 fall=1
meas tran tr0 trig v(enb0) val=$&v1 rise=1 td=21n targ v(enb0) val=$&v9 rise=1 td=21n
meas tran tf1 trig v(enb1) val=$&v9 fall=1 targ v(enb1) val=$&v1 fall=1
meas tran tr1 trig v(enb1) val=$&v1 rise=1 td=21n targ v(enb1) val=$&v9 rise=1 td=21n
meas tran tf2 trig v(enb2) val=$&v9 fall=1 targ v(enb2) val=$&v1 fall=1
meas tran tr2 trig v(enb2) val=$&v1 rise=1 td=21n targ v(enb2) val=$&v9 rise=1 td=21n
meas tran tf3 trig v(enb3) val=$&v9 fall=1 targ v(enb3) val=$&v1 fall=1
meas tran tr3 trig v(enb3) val=$&v1 rise=1 td=21n targ v(enb3) val=$&v9 rise=1 td=21n
meas tran tfp trig v(enpb) val=$&v9 fall=1 targ v(enpb) val=$&v1 fall=1
meas tran trp trig v(enpb) val=$&v1 rise=1 td=21n targ v(enpb) val=$&v9 rise=1 td=21n
meas tran tfm trig v(enpmb) val=$&v9 fall=1 targ v(enpmb) val=$&v1 fall=1
meas tran trm trig v(enpmb) val=$&v1 rise=1 td=21n targ v(enpmb) val=$&v9 rise=1 td=21n
meas tran tfq trig v(qenb) val=$&v9 fall=1 targ v(qenb) val=$&v1 fall=1
meas tran trq trig v(qenb) val=$&v1 rise=1 td=21n targ v(qenb) val=$&v9 rise=1 td=21n
* VDDP up: the inputs' 50 % (EN[1]'s rise at hdr_drv's input, as in a fast wake) to the last
* time VDDP rises through VDD - 20 mV, the level at which the wake bench counts a node ready;
* 90 % of VDD (160 to 200 mV below it) would leave the periphery slower than its budgets assume
let vr = vd - 0.02
meas tran tup trig v(in) val=$&v5 rise=1 targ v(vddp) val=$&vr rise=last
meas tran ipk max i(vmh) from=2n to=20n
let t_en0_fall_ns = tf0*1e9
let t_en0_rise_ns = tr0*1e9
let t_en1_fall_ns = tf1*1e9
let t_en1_rise_ns = tr1*1e9
let t_en2_fall_ns = tf2*1e9
let t_en2_rise_ns = tr2*1e9
let t_en3_fall_ns = tf3*1e9
let t_en3_rise_ns = tr3*1e9
let t_enp_fall_ns = tfp*1e9
let t_enp_rise_ns = trp*1e9
let t_enpm_fall_ns = tfm*1e9
let t_enpm_rise_ns = trm*1e9
let t_qen_fall_ns = tfq*1e9
let t_qen_rise_ns = trq*1e9
let t_vddp_up_ns = tup*1e9
let vddp_inrush_ma = ipk*1e3
print t_en0_fall_ns t_en0_rise_ns t_en1_fall_ns t_en1_rise_ns t_en2_fall_ns t_en2_rise_ns
print t_en3_fall_ns t_en3_rise_ns t_enp_fall_ns t_enp_rise_ns t_qen_fall_ns t_qen_rise_ns
print t_enpm_fall_ns t_enpm_rise_ns t_vddp_up_ns vddp_inrush_ma
.endc
.end
