forvref start: a supply ramp at code 000, then a wake at code 111
.include cells/forvref.spice
.include benches/harness.spice

* The code changes only while PD is high, as on the tester.
vpd pdctl 0 pwl(0 0 45u 0 45.1u 1 55u 1 55.1u 0)
vt0 t0ctl 0 pwl(0 0 48u 0 48.1u 1)
vt1 t1ctl 0 pwl(0 0 48u 0 48.1u 1)
vt2 t2ctl 0 pwl(0 0 48u 0 48.1u 1)
xbench pdctl t0ctl t1ctl t2ctl vdd vref forvref_harness supply={vdd} tramp=1u

.control
set num_threads=1
save v(vref)
tran 0.1u 95.1u 0 0.2u uic
meas tran ramp avg v(vref) from=39u to=41u
meas tran wake avg v(vref) from=94u to=95u
let vref_ramp_mv = 1000*ramp
let vref_wake_mv = 1000*wake
echo "vref_ramp_mv = $&vref_ramp_mv"
echo "vref_wake_mv = $&vref_wake_mv"
.endc
.end
