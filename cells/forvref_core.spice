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

* resistors
* Each resistor is one res_xhigh_po instance, not a string of units. A string's body
* mismatch is that of one instance of its total area (4.64 %um / sqrt(w l)), and the
* heads, 188.2 / (w + 1.35) ohm each with 6.3 %/sqrt(w), are a tiny share. The worst
* is R0, whose two 33 ohm heads are 0.16 % of it and mismatch by 0.004 % against
* 0.24 % for its body. Each instance is a behavioural subcircuit, though: a 160 us
* start and wake took 32 s with the first core's 174 units and 5.7 s with the same
* strings as four instances.
* Areas follow each resistor's share of the VREF sigma. Per unit of dR/R at tt, VREF
* moves +598 mV for R3, -492 mV for R1B, -271 mV for R0 and +155 mV for R1A, so the
* bodies give 0.87, 0.93, 0.64 and 0.29 mV, 1.45 mV together.
* R3 and R0 centre VREF at 600 mV with a simulated slope of -25 ppm/C. The poly
* body's own TC, which ngspice leaves out, adds about +50 ppm/C on silicon.

* branch A
XQ1 VSS VSS VA sky130_fd_pr__pnp_05v5_W3p40L3p40
* R1A is 4.5 % above R1B, so that in the dead zone VA sits above VB and the
* amplifier drives toward more current. At 0.45 of the working current the dead
* zone's I R1 is 0.56 V. Against it the A/B mirror (0.31 % sigma from its area at
* gm/ID 4, 0.19 % in 40 samples, 0.49 % at gm/ID 6.2 when slow and cold), R1A/R1B
* (0.26 %) and the amplifier's random offset (0.57 mV, 0.10 %) give 0.57 % sigma.
* Six of it is 3.4 %, and the end codes' 3.5 steps of 0.35 mV add 0.2 %, so 4.5 %
* leaves 0.9 % of margin.
XR1A VA VSS VSS sky130_fd_pr__res_xhigh_po w=1.75 l=360.29

* branch B
XR0 VB E2 VSS sky130_fd_pr__res_xhigh_po w=4.4 l=88.25
XQ2_1 VSS VSS E2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2_2 VSS VSS E2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2_3 VSS VSS E2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2_4 VSS VSS E2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2_5 VSS VSS E2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2_6 VSS VSS E2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2_7 VSS VSS E2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2_8 VSS VSS E2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XR1B VB VSS VSS sky130_fd_pr__res_xhigh_po w=1.75 l=344.77

* output
XR3 VRO VSS VSS sky130_fd_pr__res_xhigh_po w=3.5 l=288.27

* precharge copy
* Wide switch, since every millivolt it drops comes off the Vgs of MP.
XMSW SP SLOW VDD VDD sky130_fd_pr__pfet_01v8 w=40 l=0.25 as=11.6 ad=11.6 ps=80.58 pd=80.58
* Holds the switched source at VSS outside the window, where it would float.
XMSD SP SLOW VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 as=0.12 ad=0.12 ps=1.42 pd=1.42
* The source switch follows PCB through about 3 us, so that the gate switch below
* has let go of VG before the source of MP_P falls.
XRSL PCB SLOW VSS sky130_fd_pr__res_xhigh_po w=0.35 l=500
XCSL SLOW VSS sky130_fd_pr__cap_mim_m3_1 w=20 l=20
* MP_P's gate is on VG only in the window, and held at VDD outside it. Switched at
* its source alone, its 1.5 pF of channel pulled VG down by 50 mV as PC ended and
* moved VREF by 8 mV. The weak pull-up loses the race against the gate switch.
XNGS VG PC GP VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58
XPGS VG PCB GP VDD sky130_fd_pr__pfet_01v8 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58
XPGU GP PC VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=4 as=0.12 ad=0.12 ps=1.42 pd=1.42
* MP_P copies the unit's width and stack, since wide or single devices track the
* mirror only to 15 to 20 mV over the process corners, and k is set by R3P.
* With 9 fingers of W=2 L=5+5 (180 um^2) and k = 4.13, VREF lands within 4 mV of
* its final value at every corner and crossing, and the landing's sigma from MP_P,
* R3P, MP_O and R3 is about 2.7 mV.
XMP1T mp GP SP VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=5 as=0.58 ad=0.58 ps=4.58 pd=4.58
XMP2T mp GP SP VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=5 as=0.58 ad=0.58 ps=4.58 pd=4.58
XMP3T mp GP SP VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=5 as=0.58 ad=0.58 ps=4.58 pd=4.58
XMP4T mp GP SP VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=5 as=0.58 ad=0.58 ps=4.58 pd=4.58
XMP5T mp GP SP VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=5 as=0.58 ad=0.58 ps=4.58 pd=4.58
XMP6T mp GP SP VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=5 as=0.58 ad=0.58 ps=4.58 pd=4.58
XMP7T mp GP SP VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=5 as=0.58 ad=0.58 ps=4.58 pd=4.58
XMP8T mp GP SP VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=5 as=0.58 ad=0.58 ps=4.58 pd=4.58
XMP9T mp GP SP VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=5 as=0.58 ad=0.58 ps=4.58 pd=4.58
XMP1D VPC GP mp VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=5 as=0.58 ad=0.58 ps=4.58 pd=4.58
XMP2D VPC GP mp VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=5 as=0.58 ad=0.58 ps=4.58 pd=4.58
XMP3D VPC GP mp VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=5 as=0.58 ad=0.58 ps=4.58 pd=4.58
XMP4D VPC GP mp VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=5 as=0.58 ad=0.58 ps=4.58 pd=4.58
XMP5D VPC GP mp VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=5 as=0.58 ad=0.58 ps=4.58 pd=4.58
XMP6D VPC GP mp VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=5 as=0.58 ad=0.58 ps=4.58 pd=4.58
XMP7D VPC GP mp VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=5 as=0.58 ad=0.58 ps=4.58 pd=4.58
XMP8D VPC GP mp VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=5 as=0.58 ad=0.58 ps=4.58 pd=4.58
XMP9D VPC GP mp VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=5 as=0.58 ad=0.58 ps=4.58 pd=4.58
XR3P VPC VSS VSS sky130_fd_pr__res_xhigh_po w=3.5 l=69.74
* equal gate overlap on both halves, so the PC and PCB edges cancel on VREF
XNTG VPC PC VREF VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 as=0.12 ad=0.12 ps=1.42 pd=1.42
XPTG VPC PCB VREF VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 as=0.12 ad=0.12 ps=1.42 pd=1.42

.ends forvref_core
