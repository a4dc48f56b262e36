forvref trim codes: every code's operating point, PD low, from the running state
.include cells/forvref.spice
.include benches/harness.spice

* forvref.trim_bench adds the end state of benches/trim_wake.sp as nodesets. Every
* operating point prints the start-up's and the loop's state, because a guess can
* still land in the kicked or the zero-current state.
vpd pdctl 0 0
vt0 t0ctl 0 0
vt1 t1ctl 0 0
vt2 t2ctl 0 0
xbench pdctl t0ctl t1ctl t2ctl vdd vref forvref_harness supply={vdd} tramp=1u

.control
set num_threads=1
save v(vref) v(vdd) v(xbench.xdut.va) v(xbench.xdut.vb) v(xbench.xdut.kickb) v(xbench.xdut.xstart.arm)
* Newton stops within reltol, 60 uV at VREF, so the readings tighten it.
option reltol=1e-5
let code = 0
while code < 8
  let bit0 = code - 2*floor(code/2)
  let bit1 = floor(code/2) - 2*floor(code/4)
  let bit2 = floor(code/4)
  alter vt0 dc = $&bit0
  alter vt1 dc = $&bit1
  alter vt2 dc = $&bit2
  * op makes its own plot current, so the code's name is kept in a variable
  set count = "$&code"
  op
  let vref_mv = 1000*v(vref)
  let split_mv = 1000*(v(xbench.xdut.va) - v(xbench.xdut.vb))
  let kickb_v = v(xbench.xdut.kickb)
  let arm_v = v(xbench.xdut.xstart.arm)
  let vdd_v = v(vdd)
  echo "vref_mv_code$count = $&vref_mv"
  echo "split_mv_code$count = $&split_mv"
  echo "kickb_v_code$count = $&kickb_v"
  echo "arm_v_code$count = $&arm_v"
  echo "vdd_v_code$count = $&vdd_v"
  destroy op1
  let code = code + 1
end
.endc
.end
