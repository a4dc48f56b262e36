forvref psrr: supply rejection at 10 kHz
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
+ v(xbench.xdut.vg)={vdd-0.95} v(xbench.xdut.vro)=0.6 v(vref)=0.6

.control
set num_threads=1
* Each operating point comes from a transient with the supplies ramped, as on
* power-up, because plain Newton and stepping land in the zero-current state. The
* point must be the running one: VREF, the mirror's VSG (VDD - VG), the amplifier's
* input split and its bias line IB each have a window on both sides, outside which
* no figure is printed.
optran 0 0 0 0.1u 200u 10u
save v(vref) v(vdd) v(xbench.xdut.vg) v(xbench.xdut.va) v(xbench.xdut.vb) v(xbench.xdut.ib)
op
let vref_op_mv = 1000*v(vref)
let vg_headroom_v = v(vdd) - v(xbench.xdut.vg)
let split_op_mv = 1000*(v(xbench.xdut.va) - v(xbench.xdut.vb))
let ib_op_v = v(xbench.xdut.ib)
echo "vref_op_mv = $&vref_op_mv"
echo "vg_headroom_v = $&vg_headroom_v"
echo "split_op_mv = $&split_op_mv"
echo "ib_op_v = $&ib_op_v"
ac dec 20 10 1meg
let rejection = -db(v(vref)/v(vdd))
meas ac at_10k find rejection at=10k
meas ac at_10 find rejection at=10
let psrr_db = at_10k
let psrr_dc_db = at_10
* let reads < and > as redirections, so the windows use gt and lt
let running = op1.vref_op_mv gt 500 and op1.vref_op_mv lt 700 and op1.vg_headroom_v gt 0.6 and op1.vg_headroom_v lt 1.4
let running = running and abs(op1.split_op_mv) lt 5 and op1.ib_op_v gt 0.4 and op1.ib_op_v lt 1
if running > 0.5
  echo "psrr_dc_db = $&psrr_dc_db"
  echo "psrr_db = $&psrr_db"
else
  echo "error: the operating point is not the regulating one, no figure"
end
.endc
.end
