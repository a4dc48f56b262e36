forvref short power-down: VREF error from 30 us after a PD pulse of a running part
.include cells/forvref.spice
.include benches/harness.spice

.param code=4 width=1u
.param bit0={code-2*floor(code/2)} bit1={floor(code/2)-2*floor(code/4)} bit2={floor(code/4)}
.param release={60u+width}
.csparam read_from={release+30u}

* up from the supply ramp, PD high from 60 us for the pulse width
vpd pdctl 0 pwl(0 0 60u 0 60.01u 1 {release} 1 {release+10n} 0)
vt0 t0ctl 0 {bit0}
vt1 t1ctl 0 {bit1}
vt2 t2ctl 0 {bit2}
xbench pdctl t0ctl t1ctl t2ctl vdd vref forvref_harness supply={vdd} tramp=1u

.control
set num_threads=1
save v(vref)
tran 0.1u 240u 0 0.2u uic
meas tran final avg v(vref) from=230u to=240u
meas tran highest max v(vref) from=$&read_from to=220u
meas tran lowest min v(vref) from=$&read_from to=220u
let err_mv = 1000*max(highest-final, final-lowest)
let vfinal_mv = 1000*final
echo "vfinal_mv = $&vfinal_mv"
echo "err_mv = $&err_mv"
.endc
.end
