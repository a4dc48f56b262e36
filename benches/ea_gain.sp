forvref_ea open loop: DC gain with the core's bias and VG load
.include cells/forvref_ea.spice

* Operating point of the loop at tt: VA and VB at 0.69 V, IB 1.0 uA from two
* mirror units, VG at 0.76 V with about 9 pF of mirror gates. INN follows OUT
* through a very slow low-pass, which sets the operating point and leaves the
* loop open at every frequency of the sweep.
.param vcm=0.69 ibias=1u cvg=9p code=4
.param bit0={code-2*floor(code/2)} bit1={floor(code/2)-2*floor(code/4)} bit2={floor(code/4)}

vsupply vdd 0 {vdd}
ibias vdd ib {ibias}
vcm cm 0 {vcm} ac 1
rinp cm inp 10k
rfb out inn_lp 1g
cfb inn_lp 0 1
rinn inn_lp inn 10k

* control pins
vt0 t0ctl 0 {vdd*bit0}
vt1 t1ctl 0 {vdd*bit1}
vt2 t2ctl 0 {vdd*bit2}
vpdb pdbctl 0 {vdd}
rt0 t0ctl t0 1k
rt1 t1ctl t1 1k
rt2 t2ctl t2 1k
rpd pd 0 1k
rpdb pdbctl pdb 1k
rkickb pdbctl kickb 1k

xdut vdd 0 inp inn out ib t0 t1 t2 pd pdb kickb forvref_ea
cload out 0 {cvg}

.control
set num_threads=1
save v(out) v(inp)
ac dec 10 0.1 10meg
let gain = vdb(out) - vdb(inp)
meas ac gain_db find gain at=1
meas ac unity_hz when gain=0
.endc
.end
