* forvref test kit: MOS devices
.subckt test_nfet d g s b mult=1
.param l=1 w=1
+ swx_vth = {sw_vth0_test_nfet+sw_mm_vth0_test_nfet*MC_MM_SWITCH*AGAUSS(0,1.0,1)/sqrt(l*w*mult)}
Mtest_nfet d g s b nmodel l={l} w={w} delvto={swx_vth}
.ends

.subckt test_nfet_lvt d g s b mult=1
.param l=1 w=1
+ swx_vth = {sw_mm_vth0_test_nfet_lvt*MC_MM_SWITCH*AGAUSS(0,1.0,1)/sqrt(l*w*mult)}
Mtest_nfet_lvt d g s b nmodel l={l} w={w} delvto={swx_vth}
.ends

.subckt test_nfet_scaled d g s b mult=1
.param l=1 w=1
+ swx_vth = {sw_mm_vth0_test_nfet*AGAUSS(0,1.0,1)*size_factor}
Mtest_nfet_scaled d g s b nmodel l={l} w={w} delvto={swx_vth}
.ends

.subckt test_nfet_loop d g s b mult=1
.param first = {second} second = {first+AGAUSS(0,1.0,1)}
Mtest_nfet_loop d g s b nmodel delvto={first}
.ends
