forvref codes: VREF at each trim code, read after a power-down and wake
.include cells/forvref.spice
.include benches/harness.spice

* Every code is set while PD is high and read 30 to 35 us after PD falls, as on
* the tester. A slot is 5 us of power-down and 35 us awake. The part powers up in
* power-down and is woken once at code 000 before the first reading, as the trim
* procedure does, so code 000 is read in the second slot.
.param slot=40u start=15u edge=100n
.param flip={start-3u+slot}

vpdctl pdctl 0 pulse(1 0 {start} {edge} {edge} {slot-5u-edge} {slot})
vt0ctl t0ctl 0 pulse(0 1 {flip+slot} {edge} {edge} {slot-edge} {2*slot})
vt1ctl t1ctl 0 pulse(0 1 {flip+2*slot} {edge} {edge} {2*slot-edge} {4*slot})
vt2ctl t2ctl 0 pulse(0 1 {flip+4*slot} {edge} {edge} {4*slot-edge} {8*slot})
xbench pdctl t0ctl t1ctl t2ctl vdd vref forvref_harness supply={vdd} tramp=1u

.control
set num_threads=1
save v(vref)
tran 0.1u 375.2u 0 0.2u uic
let vref_mv = vector(8)
let code = 0
while code < 8
  let read_from = 85u + code*40u
  let read_to = 90u + code*40u
  meas tran reading avg v(vref) from=$&read_from to=$&read_to
  let vref_mv[code] = reading*1000
  let value = reading*1000
  echo "vref_mv_code$&code = $&value"
  let code = code + 1
end
let steps = vref_mv[1,7] - vref_mv[0,6]
let step_min_mv = vecmin(steps)
let step_max_mv = vecmax(steps)
echo "step_min_mv = $&step_min_mv"
echo "step_max_mv = $&step_max_mv"
.endc
.end
