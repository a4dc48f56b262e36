forvref noise: output noise from 10 Hz to 100 kHz
.include cells/forvref.spice
.include benches/harness.spice

.param code=4
.param bit0={code-2*floor(code/2)} bit1={floor(code/2)-2*floor(code/4)} bit2={floor(code/4)}

vpd pdctl 0 0
vt0 t0ctl 0 {bit0}
vt1 t1ctl 0 {bit1}
vt2 t2ctl 0 {bit2}
xbench pdctl t0ctl t1ctl t2ctl vdd vref forvref_harness supply={vdd} start={vdd}

* The transient operating point can land on a false state of the kit's poly
* model (Q2's emitter near -1e9 V at ss_cold), so the core's nodes get a guess
* near the working point.
.nodeset v(xbench.xdut.xcore.e2)=0.7 v(xbench.xdut.vb)=0.75 v(xbench.xdut.va)=0.75

.control
set num_threads=1
* Each operating point comes from a transient with the supplies ramped, as on
* power-up, because plain Newton and stepping land in the zero-current state.
optran 0 0 0 0.1u 200u 10u
op
let vref_op_mv = 1000*v(vref)
echo "vref_op_mv = $&vref_op_mv"
* every generator's contribution is kept (points per summary 1) and written out,
* for the breakdown by block and device group
noise v(vref) v.xbench.vsupply dec 20 10 100k 1
setplot noise2
print all > noise_generators.txt
if op1.vref_op_mv < 500 | op1.vref_op_mv > 700
  echo "error: the operating point is not the regulating one, no figure"
else
  let noise_uvrms = 1e6*onoise_total
  echo "noise_uvrms = $&noise_uvrms"
end
.endc
.end
