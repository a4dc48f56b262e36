forvref loop: core loop gain broken at VG with a Tian probe
.include cells/forvref.spice

.param code=4 pc=0
.param bit0={code-2*floor(code/2)} bit1={floor(code/2)-2*floor(code/4)} bit2={floor(code/4)}

vsupply vdd 0 {vdd}
vt0 t0 0 {vdd*bit0}
vt1 t1 0 {vdd*bit1}
vt2 t2 0 {vdd*bit2}
vpd pd 0 0
cload vref 0 5p

* The top is rebuilt here with the error amplifier's output on its own net
* (vgdrive), so the probe sits between it and every gate load on VG.
xcore vdd 0 vg va vb vro ib pccore pcbcore vref forvref_core
xea vdd 0 vb va vgdrive ib t0 t1 t2 pd pdb kickb forvref_ea
xstart vdd 0 vg pdb kickb forvref_start
xpd vdd 0 pd pdb pc pcb vg va vb vro vref kickb forvref_pd
xfilt 0 vro vref forvref_filt
cwire_vg vg 0 40f
cwire_va va 0 25f
cwire_vb vb 0 25f
cwire_vro vro 0 20f
cwire_vref vref 0 30f
cwire_ib ib 0 20f
cwire_pc pc 0 20f
cwire_pcb pcb 0 20f
cwire_pdb pdb 0 30f
cwire_kickb kickb 0 20f

* With pc=1 the precharge window is held open, so the precharge copy loads VG
* and drives VREF, and the power-down block's own PC and PCB are left on
* their own nets. A netlist .if breaks the kit's model parameters, so the
* links are resistors whose values switch with pc.
rpc_link pc pccore {1 + pc*1e12}
rpc_hold pccore vdd {1 + (1-pc)*1e12}
rpcb_link pcb pcbcore {1 + pc*1e12}
rpcb_hold pcbcore 0 {1 + (1-pc)*1e12}

* With PC held on from the supply ramp, the transient operating point can stay
* in the zero-current state, so the core's nodes get a guess near the working
* point, as in the noise bench. Without VG, VRO and VREF among them it failed
* on the fast process at 1.98 V and -20 C with PC off.
.nodeset v(xcore.e2)=0.7 v(vb)=0.75 v(va)=0.75 v(vg)={vdd-0.95} v(vro)=0.6 v(vref)=0.6

vprobe vg vgdrive dc 0 ac 0
iprobe 0 vg dc 0 ac 0

.control
set num_threads=1
* Each operating point comes from a transient with the supplies ramped, as on
* power-up, because plain Newton and stepping land in the zero-current state. The
* point that the AC analysis linearises about must be the running one: VREF, the
* mirror's VSG (VDD - VG), the amplifier's input split and its bias line IB each
* have a window on both sides, outside which no figure is printed.
optran 0 0 0 0.1u 200u 10u
save v(vg) i(vprobe) v(vref) v(vdd) v(va) v(vb) v(ib)
op
let vref_op_mv = 1000*v(vref)
let vg_headroom_v = v(vdd) - v(vg)
let split_op_mv = 1000*(v(va) - v(vb))
let ib_op_v = v(ib)
echo "vref_op_mv = $&vref_op_mv"
echo "vg_headroom_v = $&vg_headroom_v"
echo "split_op_mv = $&split_op_mv"
echo "ib_op_v = $&ib_op_v"
alter vprobe acmag=1
ac dec 20 1 100meg
alter vprobe acmag=0
alter iprobe acmag=1
ac dec 20 1 100meg

* Tian's two-injection return ratio, positive at DC for negative feedback
let current_v = ac1.i(vprobe)
let voltage_v = ac1.v(vg)
let current_i = ac2.i(vprobe)
let voltage_i = ac2.v(vg)
let loop_gain = -1/(1 - 1/(2*(current_v*voltage_i - voltage_v*current_i) + voltage_v + current_i))
let loop_db = db(loop_gain)
let loop_phase = 180/pi*cph(loop_gain)
meas ac at_1hz find loop_db at=1
meas ac phase_1hz find loop_phase at=1
meas ac crossing when loop_db=0 fall=1
meas ac phase_ugf find loop_phase when loop_db=0 fall=1
let pm_deg = 180 + phase_ugf
let gain_db = at_1hz
let ugf_hz = crossing

* A loop of the wrong sign starts near 180 deg and would read as a margin
* above 180 deg, so the phase at 1 Hz, wrapped to -180..180, must be within
* 30 deg of 0 before any figure is printed.
let phase_dc_deg = phase_1hz - 360*floor((phase_1hz + 180)/360)
* let reads < and > as redirections, so the windows use gt and lt
let running = op1.vref_op_mv gt 500 and op1.vref_op_mv lt 700 and op1.vg_headroom_v gt 0.6 and op1.vg_headroom_v lt 1.4
let running = running and abs(op1.split_op_mv) lt 5 and op1.ib_op_v gt 0.4 and op1.ib_op_v lt 1
if running > 0.5
  if abs(phase_dc_deg) < 30
    echo "gain_db = $&gain_db"
    echo "ugf_hz = $&ugf_hz"
    echo "pm_deg = $&pm_deg"
  else
    echo "error: the loop phase at 1 Hz is $&phase_dc_deg deg, not near 0, so the feedback sign is wrong, no figure"
  end
else
  echo "error: the operating point is not the regulating one, no figure"
end
.endc
.end
