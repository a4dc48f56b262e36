* forvref test kit: pnp devices
.subckt test_pnp c b e mult=1
.param mm_bf = {sw_mm_test_pnp_bf*MC_MM_SWITCH*AGAUSS(0,1.0,1)/sqrt(mult)}
Qtest_pnp c b e test_pnp_model
.model test_pnp_model pnp level = 1
+ bf = '19.35*(1+mm_bf)'
.ends

.subckt test_pnp_undrawn c b e mult=1
Qtest_pnp_undrawn c b e test_pnp_undrawn_model
.model test_pnp_undrawn_model pnp level = 1
+ is = '1.5e-18*(1+mm_is)'
.ends
