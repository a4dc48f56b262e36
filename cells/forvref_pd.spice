* Power-down buffer, parks and precharge window
.subckt forvref_pd VDD VSS PD PDB PC PCB VG VA VB VRO VREF KICKB

* Logic runs at L = 0.5 rather than minimum length to keep the power-down leakage low.

* input Schmitt trigger
* The pin can come through a large source impedance with slow edges. The hysteresis
* keeps a noisy edge from toggling PDB or firing the window twice.
XMP1 sp PD VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58
XMP2 pdn PD sp VDD sky130_fd_pr__pfet_01v8 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58
XMP3 VSS pdn sp VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 ; feedback, long L narrows the hysteresis
XMN1 sn PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XMN2 pdn PD sn VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XMN3 VDD pdn sn VSS sky130_fd_pr__nfet_01v8 w=0.42 l=2 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 ; feedback, long L narrows the hysteresis

* buffered PD and PDB
XMP4 pdi pdn VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58
XMN4 pdi pdn VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XMP5 PDB pdi VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.5 as=0.58 ad=0.58 ps=4.58 pd=4.58 ; drives the start-up and amplifier gates
XMN5 PDB pdi VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58

* parks
XMP6 VG PDB VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58 ; pulls the mirror gates up within ns
XMN6 VA pdi VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58 ; small, a pA leak is harmless here
XMN7 VB pdi VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58 ; small, a pA leak is harmless here
XMN8 VRO pdi VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58 ; small, R3 already loads this node
XMN9 VREF pdi VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=2 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 ; long L, VREF sits behind 211 kohm

* released loop
* The window is timed from KICKB, when the start-up hands VG to the amplifier,
* not from PD. Timed from PD it ended 1.8 us after the hand-over at ss and -20 C,
* with the loop still ringing, and later still where the start-up is slow.
XMP20 kbn KICKB VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XMN20 kbn KICKB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XMP21 run kbn VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XMN21 run kbn VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42

* window timer
XR1 run ramp VSS sky130_fd_pr__res_xhigh_po w=0.35 l=300 ; 2.2 Mohm, RC about 8.9 us
XC1 ramp VSS sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5 ; 2 pF each
XC2 ramp VSS sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5
XMN10 ramp kbn VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 ; empties 4 pF in under 0.1 us

* ramp detector
* The pull-down is made weak so that the trip point rises with supply and falls at
* the slow cold corner. That cancels most of the RC spread of the timer, where the
* resistor and the capacitor are both high at ss_cold and both low at ff_hot.
XMP11 open ramp VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.5 as=1.16 ad=1.16 ps=8.58 pd=8.58 ; strong pull-up, trip near half supply
XMN11 open ramp VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=16 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 ; weak pull-down, also caps the crossbar current

* Once the detector trips, this device pulls the ramp to the rail. That adds hysteresis
* and stops the crossbar current of the detector.
XMP12 ramp open run VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 ; L=1 and 2 give model warnings at ss

* window output
XMP13 PCB pdn VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58
XMP14 PCB open VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58
XMN13 PCB pdn stack VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58
XMN14 stack open VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58
XMP15 PC PCB VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.5 as=0.58 ad=0.58 ps=4.58 pd=4.58
XMN15 PC PCB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58

.ends forvref_pd
