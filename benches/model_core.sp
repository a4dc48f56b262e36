forvref model: the core closed by the error amplifier, at code 100
* The core's loop is closed by the amplifier as in forvref, with
* - vos in series with the amplifier's non-inverting input (VB), for the gain
*   G_os from the amplifier's input to VREF and for its noise transfer,
* - vib in the bias line, which reads the current that the core gives the amplifier,
* - the start-up on VG: its gates load VG and its kick sets the working state,
* - VRO driving the output filter into the ADC's 5 pF,
* - the top level's wire loads on these nets.
* The power-down network is left out: in the working state its devices are off
* switches on VG, VA, VB, VRO and VREF. PD, PDB, PC and PCB sit at their working
* levels. forvref.model_core adds the control block and, for the operating
* points, the nodesets of a power-up's end state.

* sheet resistance of res_xhigh_po, for the poly body's TC
.csparam sheet={sw_sky130_fd_pr__res_xhigh_po_rs}

.param code=4
.param bit0={code-2*floor(code/2)} bit1={floor(code/2)-2*floor(code/4)} bit2={floor(code/4)}

* the pins follow the supply, so that the line's supply sweep carries them along
* its ramp serves the power-up that finds the working state; operating points take its DC value
vsupply vdd 0 dc {vdd} pwl(0 0 10u {vdd})
vpd pd 0 0
bpdb pdb 0 v=v(vdd)
vpc pc 0 0
bpcb pcb 0 v=v(vdd)
bt0 t0 0 v={bit0}*v(vdd)
bt1 t1 0 v={bit1}*v(vdd)
bt2 t2 0 v={bit2}*v(vdd)

xcore vdd 0 vg va vb vro ib pc pcb vref forvref_core
vos ea_inp vb dc 0 ac 1
vib ib ib_ea 0
xea vdd 0 ea_inp va vg ib_ea t0 t1 t2 pd pdb kickb forvref_ea
xstart vdd 0 vg pdb kickb forvref_start
xfilt 0 vro vref forvref_filt
cload vref 0 5p

cwire_vg vg 0 40f
cwire_va va 0 25f
cwire_vb vb 0 25f
cwire_vro vro 0 20f
cwire_vref vref 0 30f
cwire_ib ib 0 20f
.end
