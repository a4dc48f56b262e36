forvref first wake: VREF error from 30 us after the first wake from a power-up in power-down
.include cells/forvref.spice
.include benches/harness.spice

.param code=4
.param bit0={code-2*floor(code/2)} bit1={floor(code/2)-2*floor(code/4)} bit2={floor(code/4)}

* PD high through the supply ramp, released at 40 us
vpd pdctl 0 pwl(0 1 40u 1 40.1u 0)
vt0 t0ctl 0 {bit0}
vt1 t1ctl 0 {bit1}
vt2 t2ctl 0 {bit2}
xbench pdctl t0ctl t1ctl t2ctl vdd vref forvref_harness supply={vdd} tramp=1u

.control
set num_threads=1
save v(vref)
tran 0.1u 220u 0 0.2u uic
meas tran final avg v(vref) from=210u to=220u
meas tran highest max v(vref) from=70.1u to=200u
meas tran lowest min v(vref) from=70.1u to=200u
let err_mv = 1000*max(highest-final, final-lowest)
let vfinal_mv = 1000*final
echo "vfinal_mv = $&vfinal_mv"
echo "err_mv = $&err_mv"
.endc
.end
