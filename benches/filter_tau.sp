forvref filter tau: time constant of R3 and the output filter into the ADC load
.include cells/forvref_filt.spice

* R3 of the core as the filter's source, fed by a step of the output mirror's
* current. It copies XR3 of cells/forvref_core.spice and must follow it.
XR3 vro 0 0 sky130_fd_pr__res_xhigh_po w=3.5 l=288.27
imirror 0 vro pulse(2.7u 3u 1u 1n)
xfilt 0 vro vref forvref_filt
cwire_vro vro 0 20f
cwire_vref vref 0 30f
cload vref 0 5p

.csparam sheet={sw_sky130_fd_pr__res_xhigh_po_rs}

.control
set num_threads=1
save v(vref)

* as ngspice runs the kit
tran 5n 60u 0 5n
meas tran before find v(vref) at=1u
meas tran after find v(vref) at=60u
let target = before + 0.63212*(after - before)
meas tran crossing when v(vref)=$&target rise=1
let tau_us = 1e6*(crossing - 1u)
set plain_tau = "$&tau_us"

* with the poly body's TC
* ngspice turns each res_xhigh_po body into a B-source and drops the card's
* tc1 and tc2, so we set them on both bodies here. A dtemp of 2 C moves the
* B-source's reference from the circuit's tnom of 27 C to the card's 25 C.
let tc1 = -1.47e-3 - 5e-7*const.sheet
echo "note: body tc1 $&tc1 /C and tc2 2.7e-6 /C^2 from the kit's card at a sheet of $&const.sheet ohm/sq"
alter @b.xr3.brbody[tc1] = $&tc1
alter @b.xr3.brbody[tc2] = 2.7e-6
alter @b.xr3.brbody[dtemp] = 2
alter @b.xfilt.xr1.brbody[tc1] = $&tc1
alter @b.xfilt.xr1.brbody[tc2] = 2.7e-6
alter @b.xfilt.xr1.brbody[dtemp] = 2
tran 5n 60u 0 5n
meas tran before find v(vref) at=1u
meas tran after find v(vref) at=60u
let target = before + 0.63212*(after - before)
meas tran crossing when v(vref)=$&target rise=1
let tau_poly_tc_us = 1e6*(crossing - 1u)

echo "tau_us = $plain_tau"
echo "tau_poly_tc_us = $&tau_poly_tc_us"
.endc
.end
