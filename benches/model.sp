forvref model: operating points for the model's fit
.include cells/forvref.spice
.include benches/harness.spice

.param code=4
.param bit0={code-2*floor(code/2)} bit1={floor(code/2)-2*floor(code/4)} bit2={floor(code/4)}
* sheet resistance of res_xhigh_po, for the poly body's TC
.csparam sheet={sw_sky130_fd_pr__res_xhigh_po_rs}

vpd pdctl 0 0
vt0 t0ctl 0 {bit0}
vt1 t1ctl 0 {bit1}
vt2 t2ctl 0 {bit2}
xbench pdctl t0ctl t1ctl t2ctl vdd vref forvref_harness supply={vdd} start={vdd}

* forvref.model_bench adds the control block: a transient operating point that
* prints every node, or, with those nodes as nodesets, the operating points of
* the fit.
.end
