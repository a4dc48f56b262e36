forvref core: VREF with the core closed by the EA's schematic, code 100
.include cells/forvref_core.spice
.include cells/forvref_ea.spice
.include cells/forvref_start.spice
.include cells/forvref_filt.spice

* The amplifier, start-up and filter are schematics here, so this row judges the
* core's own drawing. The power-down network is left out, its devices being off
* switches in the working state.
.param code=4
.param bit0={code-2*floor(code/2)} bit1={floor(code/2)-2*floor(code/4)} bit2={floor(code/4)}

vsupply vdd 0 pwl(0 0 10u {vdd})
vpd pd 0 0
bpdb pdb 0 v=v(vdd)
vpc pc 0 0
bpcb pcb 0 v=v(vdd)
bt0 t0 0 v={bit0}*v(vdd)
bt1 t1 0 v={bit1}*v(vdd)
bt2 t2 0 v={bit2}*v(vdd)

xcore vdd 0 vg va vb vro ib pc pcb vref forvref_core
xea vdd 0 vb va vg ib t0 t1 t2 pd pdb kickb forvref_ea
xstart vdd 0 vg pdb kickb forvref_start
xfilt 0 vro vref forvref_filt
cload vref 0 5p

.control
set num_threads=1
save v(vref)
tran 0.1u 70u 0 0.2u uic
meas tran vref avg v(vref) from=60u to=70u
let vref_mv = vref*1000
echo "vref_mv = $&vref_mv"
.endc
.end
