forvref tc: box temperature coefficient, -20 to 85 C in 15 C steps
.include cells/forvref.spice
.include benches/harness.spice

.param code=4
.param bit0={code-2*floor(code/2)} bit1={floor(code/2)-2*floor(code/4)} bit2={floor(code/4)}
.csparam sheet={sw_sky130_fd_pr__res_xhigh_po_rs}
* body scale of every res_xhigh_po, used when the netlist is run through forvref.tc_bench
.param restc=1

vpd pdctl 0 0
vt0 t0ctl 0 {bit0}
vt1 t1ctl 0 {bit1}
vt2 t2ctl 0 {bit2}
xbench pdctl t0ctl t1ctl t2ctl vdd vref forvref_harness supply={vdd} tramp=1u

.control
set num_threads=1
save v(vref)

* Each point is a supply ramp at its own temperature, read 50 and 60 us later;
* the bench fails where the two readings differ by more than 50 uV. An
* operating point or a DC sweep of temperature can land on a false state of
* the kit's poly model and was not used. The box needs only the extremes of a
* smooth curve: with 15 C steps its peak is missed by at most 7.5 C, which
* moves the box figure by about 2% of the curve's bow.
*
* The kit's res_xhigh_po body is a behavioural resistor, so ngspice gives it
* no temperature coefficient. The second run at each point scales every body
* through restc by the body's tc1 and tc2 from the kit's model card. Heads
* are left out.
foreach celsius -20 -5 10 25 40 55 70 85
  alterparam restc=1
  reset
  option temp=$celsius
  tran 0.2u 60u 0 0.2u uic
  meas tran early find v(vref) at=50u
  meas tran late find v(vref) at=60u
  set plain_early = "$&early"
  set plain_late = "$&late"
  let scale = 1 + (-1.47e-3 - 5e-7*const.sheet)*($celsius - 25) + 2.7e-6*($celsius - 25)*($celsius - 25)
  set scale_value = "$&scale"
  destroy all
  alterparam restc=$scale_value
  reset
  option temp=$celsius
  tran 0.2u 60u 0 0.2u uic
  meas tran early find v(vref) at=50u
  meas tran late find v(vref) at=60u
  echo "point $celsius $plain_early $plain_late $&early $&late"
  destroy all
end
.endc
.end
