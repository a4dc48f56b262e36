* Start-up for the core mirror
.subckt forvref_start VDD VSS VG PDB KICKB

* sense copies
* 0.2 uA and 0.3 uA at tt, long L to track the mirror unit
XMS1 BIAS VG VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=20 as=0.29 ad=0.29 ps=2.58 pd=2.58
XMS2 SENSE VG VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=13 as=0.29 ad=0.29 ps=2.58 pd=2.58
* Off device whose leakage is 15 to 60 times that of MS2. It keeps BIAS up and SENSE low
* while the mirror is off or parked at VDD, where the leakages alone would leave SENSE mid-rail.
XMLK BIAS VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=1 as=0.29 ad=0.29 ps=2.58 pd=2.58

* release threshold
* SENSE goes high once the current of MS2 exceeds about VBE/RS, 68 % of nominal at tt and 27 C,
* 53 % hot and 75 % cold. Like VBE/R1, this falls with temperature, so it stays above the current
* at which the core's diodes start to conduct. A fixed VA or a PTAT threshold does not.
XMN1 BIAS BIAS BE VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=2 as=1.16 ad=1.16 ps=8.58 pd=8.58
XQS VSS VSS BE sky130_fd_pr__pnp_05v5_W3p40L3p40
XMN2 SENSE BIAS DEGEN VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=2 as=1.16 ad=1.16 ps=8.58 pd=8.58
XRS1 DEGEN rs_1 VSS sky130_fd_pr__res_xhigh_po w=0.35 l=50
XRS2 rs_1 rs_2 VSS sky130_fd_pr__res_xhigh_po w=0.35 l=50
XRS3 rs_2 rs_3 VSS sky130_fd_pr__res_xhigh_po w=0.35 l=50
XRS4 rs_3 rs_4 VSS sky130_fd_pr__res_xhigh_po w=0.35 l=50
XRS5 rs_4 rs_5 VSS sky130_fd_pr__res_xhigh_po w=0.35 l=50
XRS6 rs_5 rs_6 VSS sky130_fd_pr__res_xhigh_po w=0.35 l=50
XRS7 rs_6 rs_7 VSS sky130_fd_pr__res_xhigh_po w=0.35 l=50
XRS8 rs_7 VSS VSS sky130_fd_pr__res_xhigh_po w=0.35 l=50
* XCS is wired as an off NMOS with its drain on SENSE, so it adds only a junction
* capacitance of a few fF. Wired as a gate capacitor (about 0.85 pF above threshold) it
* slowed SENSE until the start-up and the amplifier kept relaxing against each other at
* ff_hot, so this wiring, with which every corner was run, stays for now.
XCS SENSE VSS VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=10 as=2.9 ad=2.9 ps=20.58 pd=20.58

* inverter
* The NMOS shares the PDB switch, so a floating SENSE draws no current in power-down.
XMIP KICK SENSE VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1 as=0.12 ad=0.12 ps=1.42 pd=1.42
XMIN KICK SENSE PDX VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 as=0.12 ad=0.12 ps=1.42 pd=1.42

* pull-down
* Long L limits the pull-down to a few microamps, enough to overcome the EA output.
XMPD VG KICK PDX VSS sky130_fd_pr__nfet_01v8 w=0.42 l=4 as=0.12 ad=0.12 ps=1.42 pd=1.42
XMKP KICKB KICK VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 as=0.12 ad=0.12 ps=1.42 pd=1.42
XMKN KICKB KICK VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 as=0.12 ad=0.12 ps=1.42 pd=1.42
XMEN PDX PDB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58

.ends forvref_start
