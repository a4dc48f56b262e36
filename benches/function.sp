forvref function: VREF 100 us after a supply ramp
.include cells/forvref.spice
.include benches/harness.spice

.param code=4 tramp=1u
.param bit0={code-2*floor(code/2)} bit1={floor(code/2)-2*floor(code/4)} bit2={floor(code/4)}
.csparam tstop={tramp+100u}

vpd pdctl 0 0
vt0 t0ctl 0 {bit0}
vt1 t1ctl 0 {bit1}
vt2 t2ctl 0 {bit2}
xbench pdctl t0ctl t1ctl t2ctl vdd vref forvref_harness supply={vdd} tramp={tramp}

.control
set num_threads=1
save v(vref)
tran 0.1u $&tstop 0 0.2u uic
let vref_mv = v(vref)[length(v(vref))-1]*1000
echo "vref_mv = $&vref_mv"
.endc
.end
