forvref start: a supply ramp at code 000, a wake at code 111, and a first wake at code 000
.include cells/forvref.spice
.include benches/harness.spice

* With first=0 the part comes up from the supply ramp, goes down at 45 us and wakes
* at 55 us; the code changes only while PD is high, as on the tester. With first=1
* it comes up in power-down at code 000 and wakes at 40 us. Each wake's error is
* read from 30 us after PD falls against VREF 60 to 70 us after it.
.param first=0
vpd pdctl 0 pwl(0 {first} 40u {first} 40.1u 0 45u 0 45.1u {1-first} 55u {1-first} 55.1u 0)
vt0 t0ctl 0 pwl(0 0 48u 0 48.1u {1-first})
vt1 t1ctl 0 pwl(0 0 48u 0 48.1u {1-first})
vt2 t2ctl 0 pwl(0 0 48u 0 48.1u {1-first})
xbench pdctl t0ctl t1ctl t2ctl vdd vref forvref_harness supply={vdd} tramp=1u

.control
set num_threads=1
save v(vref)
tran 0.1u 125.1u 0 0.2u uic
meas tran ramp avg v(vref) from=39u to=41u
meas tran wake avg v(vref) from=94u to=95u
meas tran wake_final avg v(vref) from=115.1u to=125.1u
meas tran wake_high max v(vref) from=85.1u to=115.1u
meas tran wake_low min v(vref) from=85.1u to=115.1u
let vref_ramp_mv = 1000*ramp
let vref_wake_mv = 1000*wake
let wake_err_mv = 1000*max(wake_high-wake_final, wake_final-wake_low)
echo "vref_ramp_mv = $&vref_ramp_mv"
echo "vref_wake_mv = $&vref_wake_mv"
echo "wake_err_mv = $&wake_err_mv"

* the same sample again, from a power-up in power-down
alterparam first=1
reset
tran 0.1u 110.1u 0 0.2u uic
meas tran first avg v(vref) from=79u to=81u
meas tran first_final avg v(vref) from=100.1u to=110.1u
meas tran first_high max v(vref) from=70.1u to=100.1u
meas tran first_low min v(vref) from=70.1u to=100.1u
let vref_first_mv = 1000*first
let first_err_mv = 1000*max(first_high-first_final, first_final-first_low)
echo "vref_first_mv = $&vref_first_mv"
echo "first_err_mv = $&first_err_mv"
.endc
.end
