* Error amplifier with trimmed input pair
.subckt forvref_ea VDD VSS INP INN OUT IB T0 T1 T2 PD PDB KICKB

* trim unit width
* The step is 0.586 of the untrimmed sigma at tt, 2.67 mV over the model's
* 10,000 dies, so about 1.6 mV at VREF and 0.29 mV at the input. The step
* scales with wu, about n*U_T*0.9*wu/180, where 0.9 is a unit's share of current
* per width against the main device's.
.param wu=1.86 au={wu*0.29} pu={2*wu+0.58}

* bias
* 1 uA per unit at gm/ID 18, long L for matching and output resistance
xbias IB IB VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=4 as=1.16 ad=1.16 ps=8.58 pd=8.58
xtail1 tail IB VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=4 as=1.16 ad=1.16 ps=8.58 pd=8.58
xtail2 tail IB VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=4 as=1.16 ad=1.16 ps=8.58 pd=8.58
xtail3 tail IB VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=4 as=1.16 ad=1.16 ps=8.58 pd=8.58
xtail4 tail IB VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=4 as=1.16 ad=1.16 ps=8.58 pd=8.58

* input pair
* 2 uA a side in weak inversion, gm/ID about 24 (gm1 48 uS).
* 1440 um^2 a device: sqrt(2)*5.456/sqrt(1440) = 0.203 mV offset sigma.
xinn load INN tail VSS sky130_fd_pr__nfet_01v8_lvt w=180 l=8 as=52.2 ad=52.2 ps=360.58 pd=360.58
xinp stage1 INP tail VSS sky130_fd_pr__nfet_01v8_lvt w=180 l=8 as=52.2 ad=52.2 ps=360.58 pd=360.58

* The extra 3.5 units on INP are built from unit devices (the half unit is two
* in series). A unit carries less current per width than the main device, and
* the ratio moves with corner, so a plain wider INP device would let the centre
* of the trim range drift with corner.
xinp_unit1 stage1 INP tail VSS sky130_fd_pr__nfet_01v8_lvt w={wu} l=8 as={au} ad={au} ps={pu} pd={pu}
xinp_unit2 stage1 INP tail VSS sky130_fd_pr__nfet_01v8_lvt w={wu} l=8 as={au} ad={au} ps={pu} pd={pu}
xinp_unit3 stage1 INP tail VSS sky130_fd_pr__nfet_01v8_lvt w={wu} l=8 as={au} ad={au} ps={pu} pd={pu}
xinp_half1 stage1 INP half VSS sky130_fd_pr__nfet_01v8_lvt w={wu} l=8 as={au} ad={au} ps={pu} pd={pu}
xinp_half2 half INP tail VSS sky130_fd_pr__nfet_01v8_lvt w={wu} l=8 as={au} ad={au} ps={pu} pd={pu}

* adjustment units
* 14.9 um^2 a unit at wu = 1.86: sigma(VT) 1.41 mV, so 3.4 % current error at gm/ID 24
xunit0 load gate0 tail VSS sky130_fd_pr__nfet_01v8_lvt w={wu} l=8 as={au} ad={au} ps={pu} pd={pu}
xunit1a load gate1 tail VSS sky130_fd_pr__nfet_01v8_lvt w={wu} l=8 as={au} ad={au} ps={pu} pd={pu}
xunit1b load gate1 tail VSS sky130_fd_pr__nfet_01v8_lvt w={wu} l=8 as={au} ad={au} ps={pu} pd={pu}
xunit2a load gate2 tail VSS sky130_fd_pr__nfet_01v8_lvt w={wu} l=8 as={au} ad={au} ps={pu} pd={pu}
xunit2b load gate2 tail VSS sky130_fd_pr__nfet_01v8_lvt w={wu} l=8 as={au} ad={au} ps={pu} pd={pu}
xunit2c load gate2 tail VSS sky130_fd_pr__nfet_01v8_lvt w={wu} l=8 as={au} ad={au} ps={pu} pd={pu}
xunit2d load gate2 tail VSS sky130_fd_pr__nfet_01v8_lvt w={wu} l=8 as={au} ad={au} ps={pu} pd={pu}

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
* Two W=13 L=16 in series a side (W/L 0.41, 416 um^2), gm/ID about 4.8 at 2 uA,
* VSG 0.93 V at tt and 1.03 V at ss, 1.5 V and -20 C. Its offset at the input is
* sqrt(2)*10.89/sqrt(416)*(4.8/24) = 0.15 mV, and with the pair 0.25 mV in all.
xload1t loadm load VDD VDD sky130_fd_pr__pfet_01v8_lvt w=13 l=16 as=3.77 ad=3.77 ps=26.58 pd=26.58
xload1d load load loadm VDD sky130_fd_pr__pfet_01v8_lvt w=13 l=16 as=3.77 ad=3.77 ps=26.58 pd=26.58
xload2t stage1m load VDD VDD sky130_fd_pr__pfet_01v8_lvt w=13 l=16 as=3.77 ad=3.77 ps=26.58 pd=26.58
xload2d stage1 load stage1m VDD sky130_fd_pr__pfet_01v8_lvt w=13 l=16 as=3.77 ad=3.77 ps=26.58 pd=26.58

* second stage
* 5 uA at the load's current density, so stage1 rests at the load voltage and
* the pair sees equal drain voltages. gm2 is about 23 uS. At 3 uA (gm2 14 uS)
* the nulling resistor needed for the margin made the Miller capacitor's charge
* settle over 10 to 20 us after a wake, too slow for the first wake.
xdrive OUT stage1 drive VDD sky130_fd_pr__pfet_01v8_lvt w=8.2 l=8 as=2.38 ad=2.38 ps=17.0 pd=17.0
xsink1 OUT IB sink VSS sky130_fd_pr__nfet_01v8 w=4 l=4 as=1.16 ad=1.16 ps=8.58 pd=8.58
xsink2 OUT IB sink VSS sky130_fd_pr__nfet_01v8 w=4 l=4 as=1.16 ad=1.16 ps=8.58 pd=8.58
xsink3 OUT IB sink VSS sky130_fd_pr__nfet_01v8 w=4 l=4 as=1.16 ad=1.16 ps=8.58 pd=8.58
xsink4 OUT IB sink VSS sky130_fd_pr__nfet_01v8 w=4 l=4 as=1.16 ad=1.16 ps=8.58 pd=8.58
xsink5 OUT IB sink VSS sky130_fd_pr__nfet_01v8 w=4 l=4 as=1.16 ad=1.16 ps=8.58 pd=8.58

* output hold-off
* While KICKB is low the sources of the drive and of the sink are open, so VG
* moves only with the start-up's kick and stays where the kick leaves it, and
* stage1 is tied to the load's diode node, its own resting level, from which the
* amplifier takes over. Held at VDD instead, stage1 let the Miller capacitor's
* plate float down with VG, and the release threw VG to VDD and the core to zero.
xkickp KICK KICKB VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 as=0.122 ad=0.122 ps=1.42 pd=1.42
xkickn KICK KICKB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 as=0.122 ad=0.122 ps=1.42 pd=1.42
xhold drive KICK VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.5 as=1.16 ad=1.16 ps=8.58 pd=8.58
xhold_sink sink KICKB VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5 as=1.16 ad=1.16 ps=8.58 pd=8.58
xtie_p stage1 KICKB load VDD sky130_fd_pr__pfet_01v8 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58
xtie_n stage1 KICK load VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58

* compensation
* Cc about 45 pF (24 units) with gm1 of 48 uS and the core's gain of 0.4 puts
* the crossover near 60 to 140 kHz, below the core's own phase lag at VB. With 28
* units the Miller charge settled through the nulling resistor for 10 us after a
* wake at ss and -20 C, and VREF, which moves 2.7 mV per mV of VG, was still
* 0.3 mV off 30 us after it with the poly TC put back.
* The nulling resistor is about 2/gm2, so its zero sits below the crossover and
* lifts the phase lost to the output pole (gm2 over 9 pF on VG). Poly alone runs
* against 1/gm2 over the corners, so part of it is a triode switch on the stage1
* side, whose resistance rises at ff_hot and falls at ss_cold. The nfet alone
* rose to several times 1/gm2 at 1.98 V, where stage1 sits near 1.2 V and the
* body effect nearly turns it off, and the wake then settled over 10 us, so a
* pfet with its gate at VSS carries the current at the high supply. Note that
* the nfet turns off once stage1 comes within a threshold of VDD, which opens
* the Miller path in large steps.
xnull_mos stage1 VDD null VSS sky130_fd_pr__nfet_01v8 w=6.7 l=2 as=1.94 ad=1.94 ps=14.0 pd=14.0
xnull_pmos stage1 VSS null VDD sky130_fd_pr__pfet_01v8 w=1 l=2 as=0.29 ad=0.29 ps=2.58 pd=2.58
* 43 rather than 41 um holds 59 degrees at ff_hot with the 24 units
xnull_poly null comp VSS sky130_fd_pr__res_xhigh_po w=1 l=43
xcomp1 comp OUT sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcomp2 comp OUT sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcomp3 comp OUT sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcomp4 comp OUT sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcomp5 comp OUT sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcomp6 comp OUT sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcomp7 comp OUT sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcomp8 comp OUT sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcomp9 comp OUT sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcomp10 comp OUT sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcomp11 comp OUT sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcomp12 comp OUT sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcomp13 comp OUT sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcomp14 comp OUT sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcomp15 comp OUT sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcomp16 comp OUT sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcomp17 comp OUT sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcomp18 comp OUT sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcomp19 comp OUT sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcomp20 comp OUT sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcomp21 comp OUT sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcomp22 comp OUT sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcomp23 comp OUT sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcomp24 comp OUT sky130_fd_pr__cap_mim_m3_1 w=30 l=30

* Miller capacitor reset
* The capacitor's charge is the amplifier's state. Left alone in power-down it kept
* its running value after a wake but was empty after a power-up, and the first wake
* then crept for 15 us. comp is tied to OUT in power-down, so every power-down
* ends empty, and to the load's diode node during the release hold, which sets
* the charge near its running value (stage1 rests at the load voltage) before
* the amplifier is let go.
xcomp_pd comp PDB OUT VDD sky130_fd_pr__pfet_01v8 w=4 l=0.5 as=1.16 ad=1.16 ps=8.58 pd=8.58
xcomp_hold_p comp KICKB load VDD sky130_fd_pr__pfet_01v8 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58
xcomp_hold_n comp KICK load VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58

* power down
xoff_bias IB PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 as=0.122 ad=0.122 ps=1.42 pd=1.42
xoff_stage1 stage1 PDB VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 as=0.122 ad=0.122 ps=1.42 pd=1.42
.ends
