* A made-up kit for tests/test_model.py: mismatch coefficients and corner shifts
.param
+ sw_mm_vth0_nfet_t = 4.0e-03 ;  nmos
+ sw_mm_vth0_pfet_t = 6.0e-03 ;  pmos
+ sw_vth0_nfet_t = 0.05
+ sw_vth0_pfet_t = -0.05
