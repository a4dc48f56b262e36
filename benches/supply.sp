forvref supply: supply current once the precharge window has ended
.include cells/forvref.spice
.include benches/harness.spice

.param code=4
.param bit0={code-2*floor(code/2)} bit1={floor(code/2)-2*floor(code/4)} bit2={floor(code/4)}

vpd pdctl 0 0
vt0 t0ctl 0 {bit0}
vt1 t1ctl 0 {bit1}
vt2 t2ctl 0 {bit2}
xbench pdctl t0ctl t1ctl t2ctl vdd vref forvref_harness supply={vdd}

.control
set num_threads=1
save v(vref) i(v.xbench.vsupply)
tran 0.1u 100u 0 0.2u uic
meas tran current avg i(v.xbench.vsupply) from=80u to=100u
meas tran vref avg v(vref) from=80u to=100u
let idd_ua = -1e6*current
let vref_mv = 1000*vref
echo "idd_ua = $&idd_ua"
echo "vref_mv = $&vref_mv"
.endc
.end
