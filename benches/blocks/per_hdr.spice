* per_hdr block bench: on-resistance (VDDP droop at a 1 mA periphery load) and off-leakage
* On: ENP_B at 0 V through hdr_drv's path is static here, so it is fed from {vdd}-referred 0 V
* through 50 ohm; VDDP carries 1 mA (the estimated mean current of an access, about 1 pC in 1 ns)
* and 1 pF of periphery capacitance. Off: a second copy with ENP_B = VDD and VDDP at 0 V
* (the worst drain bias: VDDP fully collapsed), leakage taken from its VDD branch.
vsup vdd 0 {vdd}
vgon gon 0 0
rgon gon enb_on 50
vmon vdd vdd_on 0
xon vdd_on vddp_on enb_on enb_on per_hdr
iload vddp_on 0 1m
cp1 vddp_on 0 1p
rgoff vdd enb_off 50
vmoff vdd vdd_off 0
xoff vdd_off vddp_off enb_off enb_off per_hdr
vcol vddp_off 0 0
.option gmin=1e-15
.op
.control
run
let droop_mv = (v(vdd) - v(vddp_on))*1000
let r_on_ohm = (v(vdd) - v(vddp_on))/1e-3
let ioff_ua = i(vmoff)*1e6
print droop_mv r_on_ohm ioff_ua
.endc
.end
