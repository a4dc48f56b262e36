* Output RC filter
.subckt forvref_filt VSS VRO VREF

* series resistor
XR1 VRO VREF VSS sky130_fd_pr__res_xhigh_po w=1.41 l=27 ; 40 kohm

* shunt capacitor
XC1 VREF VSS sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5 ; 2 pF each, tau 2.0 us with R3 and the 5 pF load
XC2 VREF VSS sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5

.ends forvref_filt
