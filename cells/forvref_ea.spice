* Error amplifier with trimmed input pair
.subckt forvref_ea VDD VSS INP INN OUT IB T0 T1 T2 PD PDB KICKB

* bias
* 1 uA per unit at gm/ID 18, long L for matching and output resistance
xbias IB IB VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=4 as=1.16 ad=1.16 ps=8.58 pd=8.58
xtail1 tail IB VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=4 as=1.16 ad=1.16 ps=8.58 pd=8.58
xtail2 tail IB VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=4 as=1.16 ad=1.16 ps=8.58 pd=8.58
xtail3 tail IB VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=4 as=1.16 ad=1.16 ps=8.58 pd=8.58
xtail4 tail IB VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=4 as=1.16 ad=1.16 ps=8.58 pd=8.58

* input pair
* gm/ID 21 at 2 uA, 376 um^2 for about 0.4 mV offset sigma
xinn load INN tail VSS sky130_fd_pr__nfet_01v8_lvt w=47 l=8 as=13.63 ad=13.63 ps=94.58 pd=94.58
xinp stage1 INP tail VSS sky130_fd_pr__nfet_01v8_lvt w=47 l=8 as=13.63 ad=13.63 ps=94.58 pd=94.58

* The extra 3.5 units on INP are built from unit devices (the half unit is two
* in series). A unit carries only 45 to 70 % of the main device's current per
* width, and the ratio moves with corner, so a plain wider INP device would let
* the centre of the trim range drift by up to 0.7 of a step.
xinp_unit1 stage1 INP tail VSS sky130_fd_pr__nfet_01v8_lvt w=0.70 l=8 as=0.203 ad=0.203 ps=1.98 pd=1.98
xinp_unit2 stage1 INP tail VSS sky130_fd_pr__nfet_01v8_lvt w=0.70 l=8 as=0.203 ad=0.203 ps=1.98 pd=1.98
xinp_unit3 stage1 INP tail VSS sky130_fd_pr__nfet_01v8_lvt w=0.70 l=8 as=0.203 ad=0.203 ps=1.98 pd=1.98
xinp_half1 stage1 INP half VSS sky130_fd_pr__nfet_01v8_lvt w=0.70 l=8 as=0.203 ad=0.203 ps=1.98 pd=1.98
xinp_half2 half INP tail VSS sky130_fd_pr__nfet_01v8_lvt w=0.70 l=8 as=0.203 ad=0.203 ps=1.98 pd=1.98

* adjustment units
* W_U = 0.70 gives 0.41 mV per unit at tt with the narrow-width deficit
xunit0 load gate0 tail VSS sky130_fd_pr__nfet_01v8_lvt w=0.70 l=8 as=0.203 ad=0.203 ps=1.98 pd=1.98
xunit1a load gate1 tail VSS sky130_fd_pr__nfet_01v8_lvt w=0.70 l=8 as=0.203 ad=0.203 ps=1.98 pd=1.98
xunit1b load gate1 tail VSS sky130_fd_pr__nfet_01v8_lvt w=0.70 l=8 as=0.203 ad=0.203 ps=1.98 pd=1.98
xunit2a load gate2 tail VSS sky130_fd_pr__nfet_01v8_lvt w=0.70 l=8 as=0.203 ad=0.203 ps=1.98 pd=1.98
xunit2b load gate2 tail VSS sky130_fd_pr__nfet_01v8_lvt w=0.70 l=8 as=0.203 ad=0.203 ps=1.98 pd=1.98
xunit2c load gate2 tail VSS sky130_fd_pr__nfet_01v8_lvt w=0.70 l=8 as=0.203 ad=0.203 ps=1.98 pd=1.98
xunit2d load gate2 tail VSS sky130_fd_pr__nfet_01v8_lvt w=0.70 l=8 as=0.203 ad=0.203 ps=1.98 pd=1.98

* trim switches
* An idle unit gate is parked at VSS, not at the tail, because an lvt unit at
* Vgs = 0 leaks enough at ff and 85 C to move the offset. The switch pfet is
* lvt so that it still conducts with INN at 0.77 V at ss and -20 C.
xinv0p T0B T0 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 as=0.122 ad=0.122 ps=1.42 pd=1.42
xinv0n T0B T0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 as=0.122 ad=0.122 ps=1.42 pd=1.42
xpass0n gate0 T0 INN VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 as=0.122 ad=0.122 ps=1.42 pd=1.42
xpass0p gate0 T0B INN VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.5 as=0.122 ad=0.122 ps=1.42 pd=1.42
xpark0 gate0 T0B VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 as=0.122 ad=0.122 ps=1.42 pd=1.42

xinv1p T1B T1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 as=0.122 ad=0.122 ps=1.42 pd=1.42
xinv1n T1B T1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 as=0.122 ad=0.122 ps=1.42 pd=1.42
xpass1n gate1 T1 INN VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 as=0.122 ad=0.122 ps=1.42 pd=1.42
xpass1p gate1 T1B INN VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.5 as=0.122 ad=0.122 ps=1.42 pd=1.42
xpark1 gate1 T1B VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 as=0.122 ad=0.122 ps=1.42 pd=1.42

xinv2p T2B T2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 as=0.122 ad=0.122 ps=1.42 pd=1.42
xinv2n T2B T2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 as=0.122 ad=0.122 ps=1.42 pd=1.42
xpass2n gate2 T2 INN VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 as=0.122 ad=0.122 ps=1.42 pd=1.42
xpass2p gate2 T2B INN VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.5 as=0.122 ad=0.122 ps=1.42 pd=1.42
xpark2 gate2 T2B VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 as=0.122 ad=0.122 ps=1.42 pd=1.42

* load mirror
* lvt for headroom at 1.5 V, gm/ID 11 so its mismatch counts half at the input
xload1 load load VDD VDD sky130_fd_pr__pfet_01v8_lvt w=32 l=8 as=9.28 ad=9.28 ps=64.58 pd=64.58
xload2 stage1 load VDD VDD sky130_fd_pr__pfet_01v8_lvt w=32 l=8 as=9.28 ad=9.28 ps=64.58 pd=64.58

* second stage
* same W/L and current as the load, so stage1 rests at the load voltage
xdrive OUT stage1 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=2 as=2.32 ad=2.32 ps=16.58 pd=16.58
xsink1 OUT IB VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=4 as=1.16 ad=1.16 ps=8.58 pd=8.58
xsink2 OUT IB VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=4 as=1.16 ad=1.16 ps=8.58 pd=8.58

* compensation
* The nulling resistor is poly in series with a triode nfet whose gate is at
* VDD. Poly alone runs against 1/gm2 over the corners (+15 % at ss and -20 C,
* -15 % at ff and 85 C), and gm2 is only half of gm1 here, so the zero must
* stay within about 20 % of 1/gm2 or it lands on the crossover. The nfet is
* 2 um wide because at 1 um its resistance grew with VG at ff_hot until the
* loop had 17 degrees left.
xnull_poly comp null VSS sky130_fd_pr__res_xhigh_po w=0.69 l=12
xnull_mos null VDD OUT VSS sky130_fd_pr__nfet_01v8 w=2 l=1 as=0.58 ad=0.58 ps=4.58 pd=4.58
* 20 pF sets the loop crossover near 0.6 MHz against the 1.7 core gain
xcomp1 stage1 comp sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcomp2 stage1 comp sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcomp3 stage1 comp sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcomp4 stage1 comp sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcomp5 stage1 comp sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcomp6 stage1 comp sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcomp7 stage1 comp sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcomp8 stage1 comp sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcomp9 stage1 comp sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcomp10 stage1 comp sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcomp11 stage1 comp sky130_fd_pr__cap_mim_m3_1 w=30 l=30

* power down
xoff_bias IB PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 as=0.122 ad=0.122 ps=1.42 pd=1.42
xoff_stage1 stage1 PDB VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 as=0.122 ad=0.122 ps=1.42 pd=1.42
.ends
