* Banba bandgap core, typed out by scripts/core_netlist.py
.subckt forvref_core VDD VSS VG VA VB VRO IB PC PCB VREF

* mirror
* lvt for headroom at 1.5 V. A unit is W=2 L=16 twice in series (64 um^2, 0.5 uA,
* gm/ID about 4), so MP_A and MP_B hold 384 um^2 and MP_O 448 um^2 for matching.
XMA1T ma VG VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=16 as=0.58 ad=0.58 ps=4.58 pd=4.58
XMA2T ma VG VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=16 as=0.58 ad=0.58 ps=4.58 pd=4.58
XMA3T ma VG VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=16 as=0.58 ad=0.58 ps=4.58 pd=4.58
XMA4T ma VG VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=16 as=0.58 ad=0.58 ps=4.58 pd=4.58
XMA5T ma VG VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=16 as=0.58 ad=0.58 ps=4.58 pd=4.58
XMA6T ma VG VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=16 as=0.58 ad=0.58 ps=4.58 pd=4.58
XMA1D VA VG ma VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=16 as=0.58 ad=0.58 ps=4.58 pd=4.58
XMA2D VA VG ma VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=16 as=0.58 ad=0.58 ps=4.58 pd=4.58
XMA3D VA VG ma VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=16 as=0.58 ad=0.58 ps=4.58 pd=4.58
XMA4D VA VG ma VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=16 as=0.58 ad=0.58 ps=4.58 pd=4.58
XMA5D VA VG ma VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=16 as=0.58 ad=0.58 ps=4.58 pd=4.58
XMA6D VA VG ma VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=16 as=0.58 ad=0.58 ps=4.58 pd=4.58
XMB1T mb VG VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=16 as=0.58 ad=0.58 ps=4.58 pd=4.58
XMB2T mb VG VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=16 as=0.58 ad=0.58 ps=4.58 pd=4.58
XMB3T mb VG VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=16 as=0.58 ad=0.58 ps=4.58 pd=4.58
XMB4T mb VG VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=16 as=0.58 ad=0.58 ps=4.58 pd=4.58
XMB5T mb VG VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=16 as=0.58 ad=0.58 ps=4.58 pd=4.58
XMB6T mb VG VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=16 as=0.58 ad=0.58 ps=4.58 pd=4.58
XMB1D VB VG mb VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=16 as=0.58 ad=0.58 ps=4.58 pd=4.58
XMB2D VB VG mb VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=16 as=0.58 ad=0.58 ps=4.58 pd=4.58
XMB3D VB VG mb VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=16 as=0.58 ad=0.58 ps=4.58 pd=4.58
XMB4D VB VG mb VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=16 as=0.58 ad=0.58 ps=4.58 pd=4.58
XMB5D VB VG mb VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=16 as=0.58 ad=0.58 ps=4.58 pd=4.58
XMB6D VB VG mb VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=16 as=0.58 ad=0.58 ps=4.58 pd=4.58
XMO1T mo VG VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=16 as=0.58 ad=0.58 ps=4.58 pd=4.58
XMO2T mo VG VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=16 as=0.58 ad=0.58 ps=4.58 pd=4.58
XMO3T mo VG VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=16 as=0.58 ad=0.58 ps=4.58 pd=4.58
XMO4T mo VG VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=16 as=0.58 ad=0.58 ps=4.58 pd=4.58
XMO5T mo VG VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=16 as=0.58 ad=0.58 ps=4.58 pd=4.58
XMO6T mo VG VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=16 as=0.58 ad=0.58 ps=4.58 pd=4.58
XMO7T mo VG VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=16 as=0.58 ad=0.58 ps=4.58 pd=4.58
XMO1D VRO VG mo VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=16 as=0.58 ad=0.58 ps=4.58 pd=4.58
XMO2D VRO VG mo VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=16 as=0.58 ad=0.58 ps=4.58 pd=4.58
XMO3D VRO VG mo VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=16 as=0.58 ad=0.58 ps=4.58 pd=4.58
XMO4D VRO VG mo VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=16 as=0.58 ad=0.58 ps=4.58 pd=4.58
XMO5D VRO VG mo VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=16 as=0.58 ad=0.58 ps=4.58 pd=4.58
XMO6D VRO VG mo VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=16 as=0.58 ad=0.58 ps=4.58 pd=4.58
XMO7D VRO VG mo VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=16 as=0.58 ad=0.58 ps=4.58 pd=4.58
XME1T me VG VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=16 as=0.58 ad=0.58 ps=4.58 pd=4.58
XME2T me VG VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=16 as=0.58 ad=0.58 ps=4.58 pd=4.58
XME1D IB VG me VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=16 as=0.58 ad=0.58 ps=4.58 pd=4.58
XME2D IB VG me VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=16 as=0.58 ad=0.58 ps=4.58 pd=4.58

* branch A
XQ1 VSS VSS VA sky130_fd_pr__pnp_05v5_W3p40L3p40
* R1A is 4.5 % above R1B, so that in the dead zone VA sits above VB and the
* amplifier drives toward more current.
XR1A VA VSS VSS sky130_fd_pr__res_xhigh_po w=1.41 l=287.98

* branch B
XR0 VB E2 VSS sky130_fd_pr__res_xhigh_po w=3 l=60.73
XQ2_1 VSS VSS E2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2_2 VSS VSS E2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2_3 VSS VSS E2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2_4 VSS VSS E2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2_5 VSS VSS E2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2_6 VSS VSS E2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2_7 VSS VSS E2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2_8 VSS VSS E2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XR1B VB VSS VSS sky130_fd_pr__res_xhigh_po w=1.41 l=275.57

* output
XR3 VRO VSS VSS sky130_fd_pr__res_xhigh_po w=3 l=251.79

* precharge copy
* Wide switch, since every millivolt it drops comes off the Vgs of MP.
XMSW SP PCB VDD VDD sky130_fd_pr__pfet_01v8 w=40 l=0.25 as=11.6 ad=11.6 ps=80.58 pd=80.58
* Holds the switched source at VSS outside the window, where it would float.
XMSD SP PCB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 as=0.12 ad=0.12 ps=1.42 pd=1.42
XMP VPC VG SP VDD sky130_fd_pr__pfet_01v8_lvt w=2.9 l=1 as=0.84 ad=0.84 ps=6.38 pd=6.38
XR3P VPC VSS VSS sky130_fd_pr__res_xhigh_po w=1.41 l=27.99
* equal gate overlap on both halves, so the PC and PCB edges cancel on VREF
XNTG VPC PC VREF VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 as=0.12 ad=0.12 ps=1.42 pd=1.42
XPTG VPC PCB VREF VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 as=0.12 ad=0.12 ps=1.42 pd=1.42

.ends forvref_core
