forvref trim wake: the first wake at code 000, read as on the tester
.include cells/forvref.spice
.include benches/harness.spice

* The part comes up in power-down at code 000 and wakes at 15 us, and VREF is read
* 30 to 35 us later. Only the last 5 us are kept, and their last point, the running
* state, is the guess from which forvref.trim_bench solves every code.
vpd pdctl 0 pwl(0 1 15u 1 15.1u 0)
vt0 t0ctl 0 0
vt1 t1ctl 0 0
vt2 t2ctl 0 0
xbench pdctl t0ctl t1ctl t2ctl vdd vref forvref_harness supply={vdd} tramp=1u

.control
set num_threads=1
tran 0.1u 50.1u 45u 0.2u uic
meas tran woken avg v(vref) from=45.1u to=50.1u
let woken_mv = 1000*woken
echo "woken_mv = $&woken_mv"
set filetype=ascii
write trim_wake.raw
.endc
.end
