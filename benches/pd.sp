forvref pd: supply current in power-down
.include cells/forvref.spice
.include benches/harness.spice

.param code=4
.param bit0={code-2*floor(code/2)} bit1={floor(code/2)-2*floor(code/4)} bit2={floor(code/4)}

* up from the supply ramp, then into power-down at 60 us
vpd pdctl 0 pwl(0 0 60u 0 60.1u 1)
vt0 t0ctl 0 {bit0}
vt1 t1ctl 0 {bit1}
vt2 t2ctl 0 {bit2}
xbench pdctl t0ctl t1ctl t2ctl vdd vref forvref_harness supply={vdd}

.control
set num_threads=1
save v(vref) i(v.xbench.vsupply)
tran 0.1u 200u 0 0.5u uic
meas tran current avg i(v.xbench.vsupply) from=180u to=200u
meas tran awake avg v(vref) from=50u to=60u
let ipd_na = -1e9*current
let vref_awake_mv = 1000*awake
echo "vref_awake_mv = $&vref_awake_mv"
echo "ipd_na = $&ipd_na"
.endc
.end
