forvref waves: a start from a supply ramp or a first wake, a power-down and a later wake, with the start-up's nodes written out
.include cells/forvref.spice
.include benches/harness.spice

.param code=0 first=0
.param bit0={code-2*floor(code/2)} bit1={floor(code/2)-2*floor(code/4)} bit2={floor(code/4)}
* The control block reads first to name the start's figure.
.csparam first={first}

* With first=0 the part comes up from the 1 us supply ramp. With first=1 it comes up
* in power-down and is first woken at 40 us. Both go down at 60 us and wake at 100 us.
vpd pdctl 0 pwl(0 {first} 40u {first} 40.1u 0 60u 0 60.1u 1 100u 1 100.1u 0)
vt0 t0ctl 0 {bit0}
vt1 t1ctl 0 {bit1}
vt2 t2ctl 0 {bit2}
xbench pdctl t0ctl t1ctl t2ctl vdd vref forvref_harness supply={vdd} tramp=1u

.control
set num_threads=1
save v(vref) v(xbench.xdut.vg) v(xbench.xdut.kickb) v(xbench.xdut.va) v(xbench.xdut.vb) v(vdd)
+ v(xbench.xdut.pc) v(xbench.xdut.pdb) v(xbench.xdut.xstart.arm) v(xbench.xdut.xstart.sn) v(xbench.xdut.xstart.holdb)
tran 0.1u 160u 0 0.1u uic
set wr_singlescale
set wr_vecnames
wrdata waves.txt v(vdd) v(xbench.xdut.vg) v(xbench.xdut.kickb) v(xbench.xdut.va) v(xbench.xdut.vb) v(vref)
+ v(xbench.xdut.pc) v(xbench.xdut.pdb) v(xbench.xdut.xstart.arm) v(xbench.xdut.xstart.sn) v(xbench.xdut.xstart.holdb)
meas tran start avg v(vref) from=55u to=60u
meas tran wake avg v(vref) from=155u to=160u
let start_mv = 1000*start
let vref_wake_mv = 1000*wake
if first > 0.5
  echo "vref_first_mv = $&start_mv"
else
  echo "vref_ramp_mv = $&start_mv"
end
echo "vref_wake_mv = $&vref_wake_mv"
.endc
.end
