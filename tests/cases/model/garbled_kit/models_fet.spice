* A made-up, garbled kit for tests/test_model.py: a delvto that is not an expression
.subckt  nfet_t  d g s b  mult=1
.param  l = 1 w = 1 nf = 1
Mnfet_t  d g s b nmodel l = {l} w = {w}
+ delvto = {sw_mm_vth0_nfet_t*AGAUSS(0,1.0,1)*(}
.ends nfet_t
