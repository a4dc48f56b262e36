forvref waves: a supply ramp, a power-down and a wake, with the start-up's nodes written out
.include cells/forvref.spice
.include benches/harness.spice

.param code=0
.param bit0={code-2*floor(code/2)} bit1={floor(code/2)-2*floor(code/4)} bit2={floor(code/4)}

* up from a 1 us supply ramp, 40 us in power-down from 60 us, released at 100 us
vpd pdctl 0 pwl(0 0 60u 0 60.1u 1 100u 1 100.1u 0)
vt0 t0ctl 0 {bit0}
vt1 t1ctl 0 {bit1}
vt2 t2ctl 0 {bit2}
xbench pdctl t0ctl t1ctl t2ctl vdd vref forvref_harness supply={vdd} tramp=1u

.control
set num_threads=1
save v(vref) v(xbench.xdut.vg) v(xbench.xdut.kickb) v(xbench.xdut.va) v(xbench.xdut.vb) v(vdd)
tran 0.1u 160u 0 0.1u uic
set wr_singlescale
set wr_vecnames
wrdata waves.txt v(vdd) v(xbench.xdut.vg) v(xbench.xdut.kickb) v(xbench.xdut.va) v(xbench.xdut.vb) v(vref)
meas tran ramp avg v(vref) from=55u to=60u
meas tran wake avg v(vref) from=155u to=160u
let vref_ramp_mv = 1000*ramp
let vref_wake_mv = 1000*wake
echo "vref_ramp_mv = $&vref_ramp_mv"
echo "vref_wake_mv = $&vref_wake_mv"
.endc
.end
