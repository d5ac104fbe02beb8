* A made-up kit for tests/test_model.py: the two forms of a mismatch term that the model must
* read, with coefficients chosen for easy arithmetic (not any kit's figures).
* nfet_t: the draw inside a parameter that a geometry factor multiplies
* pfet_t: the draw added after the geometry factor
.subckt  nfet_t  d g s b  mult=1
+
.param  l = 1 w = 1 nf = 1
+ swx_vth = {sw_vth0_nfet_t+sw_mm_vth0_nfet_t*mismatch_factor*MC_MM_SWITCH*AGAUSS(0,1.0,1)/sqrt(l*w*mult)}
Mnfet_t  d g s b nmodel l = {l} w = {w}
+ delvto = {swx_vth*(0.5/l+1)*(1/w+1)}
.ends nfet_t

.subckt  pfet_t  d g s b  mult=1
.param  l = 1 w = 1 nf = 1
Mpfet_t  d g s b pmodel l = {l} w = {w}
+ delvto = {sw_vth0_pfet_t*(0.5/l+1)+sw_mm_vth0_pfet_t*mismatch_factor*MC_MM_SWITCH*AGAUSS(0,1.0,1)/sqrt(l*w*mult)}
.ends pfet_t
