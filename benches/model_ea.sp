forvref model: the error amplifier alone
* Biased as in the core: IB from the core's bias copy, INP at VB's working
* voltage, and OUT loaded by VG's capacitance, all read from the core's bench at
* the same condition (vinp, vinn, vout, ibias and cvg, set by forvref.model_ea).
* INN follows OUT through a low-pass of 1e9 s, which holds OUT at VG's working
* voltage and leaves the loop open at every frequency of the noise sweep. At
* balance v(inn) - v(inp) is the amplifier's offset, as a source in series with INP.

.param code=4
.param bit0={code-2*floor(code/2)} bit1={floor(code/2)-2*floor(code/4)} bit2={floor(code/4)}

vsupply vdd 0 {vdd}
ibias vdd ib {ibias}
vinp inp 0 {vinp} ac 1
berror error 0 v={vinn} + v(out) - {vout}
rlow error low 1g
clow low 0 1
bservo inn 0 v=v(low)

vpd pd 0 0
vpdb pdb 0 {vdd}
vkickb kickb 0 {vdd}
vt0 t0 0 {vdd*bit0}
vt1 t1 0 {vdd*bit1}
vt2 t2 0 {vdd*bit2}

xdut vdd 0 inp inn out ib t0 t1 t2 pd pdb kickb forvref_ea
cload out 0 {cvg}
.end
