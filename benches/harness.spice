* forvref testbench harness
.subckt forvref_harness pdctl t0ctl t1ctl t2ctl vdd vref supply=1.8 tramp=5u start=0

* supply through its source resistance, ramped from start (held at the
* supply for benches that begin with an operating point). Benches that begin
* with a ramp from 0 V run their transient with uic, because an operating point
* at t = 0 can land on a false state of the kit's poly model (a node near
* -1e9 V), which the ramp then carries along.
vsupply source 0 dc {supply} pwl(0 {start} {tramp} {supply}) ac 1
rsupply source vdd 10

* CMOS pins at the VDD level through 1 kohm
bpd pddrive 0 v=v(vdd)*v(pdctl)
bt0 t0drive 0 v=v(vdd)*v(t0ctl)
bt1 t1drive 0 v=v(vdd)*v(t1ctl)
bt2 t2drive 0 v=v(vdd)*v(t2ctl)
rpd pddrive pd 1k
rt0 t0drive t0 1k
rt1 t1drive t1 1k
rt2 t2drive t2 1k

* ADC reference input
cload vref 0 5p

xdut vdd 0 pd t0 t1 t2 vref forvref
.ends
