* forvref test kit: mismatch coefficients
.param
+ sw_mm_vth0_test_nfet = 5.0e-03
+ sw_mm_test_pnp_bf = 0.0
