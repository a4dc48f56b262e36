* Start-up for the core mirror
.subckt forvref_start VDD VSS VG PDB KICKB

* local power-down
XMPDP pdl PDB VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 as=0.12 ad=0.12 ps=1.42 pd=1.42
XMPDN pdl PDB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 as=0.12 ad=0.12 ps=1.42 pd=1.42

* trickle
* 9 to 45 nA over the corners. It keeps BIAS up while the mirror is off, so MN2
* holds SENSE low and the kick is on at zero current.
XMT trickle pdl VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 as=0.12 ad=0.12 ps=1.42 pd=1.42
XRT trickle BIAS VSS sky130_fd_pr__res_xhigh_po w=0.35 l=3500
* Holds both ends of RT near VSS in power-down. A poly resistor that floats with no
* current can land in a false state of the model at tens of kilovolts.
XMTD trickle pdl VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 as=0.12 ad=0.12 ps=1.42 pd=1.42

* reference bias copy
* four unit halves in series, half a unit's current
XMS1A bias_1 VG VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=16 as=0.58 ad=0.58 ps=4.58 pd=4.58
XMS1B bias_2 VG bias_1 VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=16 as=0.58 ad=0.58 ps=4.58 pd=4.58
XMS1C bias_3 VG bias_2 VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=16 as=0.58 ad=0.58 ps=4.58 pd=4.58
XMS1D BIAS VG bias_3 VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=16 as=0.58 ad=0.58 ps=4.58 pd=4.58

* reference
* BIAS is VBE plus one VGS. The small pnp runs near Q1's current density, so its
* VBE tracks the core's.
XMN1 BIAS BIAS BE VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=1 as=0.58 ad=0.58 ps=4.58 pd=4.58
XQS VSS VSS BE sky130_fd_pr__pnp_05v5_W0p68L0p68

* sense copy
* one mirror unit, 0.5 uA at the working point at tt
XMS2A sense_1 VG VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=16 as=0.58 ad=0.58 ps=4.58 pd=4.58
XMS2B SENSE VG sense_1 VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=16 as=0.58 ad=0.58 ps=4.58 pd=4.58

* release threshold
* MN2 matches MN1, so RS sees about VBE and SENSE trips at 0.55 to 0.77 of the
* unit's working current over process, supply and temperature.
XMN2 SENSE BIAS DEGEN VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=1 as=0.58 ad=0.58 ps=4.58 pd=4.58
XRS DEGEN VSS VSS sky130_fd_pr__res_xhigh_po w=0.35 l=270

* raised threshold in the release hold
* RSP joins RS while the hold runs, so the top-up below keeps the current at 1.5
* times the release threshold, 0.8 to 1.15 of the working current. From 0.55 to
* 0.77 the amplifier took over 70 to 150 mV above its working VG, and that step
* rang for 10 us at ss and -20 C. RSP is one instance beside RS, not a segment in
* series with it, because a string of two that carries nothing in power-down can
* land in a false state of the poly model.
XRSP DEGEN par VSS sky130_fd_pr__res_xhigh_po w=0.35 l=540
XMSA par ARMB par_1 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 as=0.12 ad=0.12 ps=1.42 pd=1.42
XMSB par_1 HOLDB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 as=0.12 ad=0.12 ps=1.42 pd=1.42
* hysteresis
* About a tenth of the sense current is added once SENSE has tripped (11 to 15 %).
XMHA hys_1 VG VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=16 as=0.12 ad=0.12 ps=1.42 pd=1.42
XMHB hys_2 VG hys_1 VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=16 as=0.12 ad=0.12 ps=1.42 pd=1.42
XMHC hys_3 VG hys_2 VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=16 as=0.12 ad=0.12 ps=1.42 pd=1.42
XMHD hys_4 VG hys_3 VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=16 as=0.12 ad=0.12 ps=1.42 pd=1.42
XMHS SENSE SN hys_4 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 as=0.12 ad=0.12 ps=1.42 pd=1.42
* clear SENSE in power-down
XMCL SENSE pdl VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 as=0.12 ad=0.12 ps=1.42 pd=1.42

* ramp hold
* While VDD rises faster than about 0.3 V/us, CR lifts RAMP and SENSE is held low,
* so a 5 us supply ramp cannot release the start-up before VDD has settled. A 100 us
* ramp lifts RAMP by only 40 mV. RAMP rests at VSS and draws nothing.
XCR VDD RAMP sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XRR RAMP VSS VSS sky130_fd_pr__res_xhigh_po w=0.35 l=1400
XMRC SENSE RAMP VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 as=0.12 ad=0.12 ps=1.42 pd=1.42

* comparator output
* The first inverter is skewed to trip high, because below the threshold SENSE rests
* just above DEGEN, which reaches 0.8 V at 1.5 V and -20 C.
XMI1P SN SENSE VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58
XMI1N SN SENSE VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=4 as=0.12 ad=0.12 ps=1.42 pd=1.42
XMI2P SP SN VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 as=0.12 ad=0.12 ps=1.42 pd=1.42
XMI2N SP SN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 as=0.12 ad=0.12 ps=1.42 pd=1.42

* latch
* ARM high means the kick is on. It is set by PDB low and, through the two MOS
* capacitors, by a supply ramp. It is cleared only when SENSE has tripped and the
* threshold sink is conducting (DEGEN up), so a SENSE that rises before the
* reference has settled cannot release it.
XMAR ARM PDB VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 as=0.12 ad=0.12 ps=1.42 pd=1.42
XMRL ARM SP release VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58
XMRQ release DEGEN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 as=0.58 ad=0.58 ps=4.58 pd=4.58
XMLP ARMB ARM VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 as=0.12 ad=0.12 ps=1.42 pd=1.42
XMLN ARMB ARM VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 as=0.12 ad=0.12 ps=1.42 pd=1.42
* weak keeper
XMKP ARM ARMB VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=8 as=0.12 ad=0.12 ps=1.42 pd=1.42
XMKN ARM ARMB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=8 as=0.12 ad=0.12 ps=1.42 pd=1.42
XCA VDD ARM VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=2 as=0.58 ad=0.58 ps=4.58 pd=4.58
XCB VSS ARMB VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 as=0.58 ad=0.58 ps=4.58 pd=4.58

* kick
* Two lvt devices at L = 8 in series, a few microamps. The amplifier's drive and
* sink are both held while it acts, so nothing else pulls on VG and a weak kick
* brings VG down within a few microseconds with little overshoot. The L = 2 kick
* overshot to about twice the working current, and the amplifier's recovery from
* there dropped the core back into its dead zone.
XMKA VG ARM kick_1 VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=8 as=0.12 ad=0.12 ps=1.42 pd=1.42
XMKB kick_1 ARM kick VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=8 as=0.12 ad=0.12 ps=1.42 pd=1.42
XMKE kick PDB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 as=0.12 ad=0.12 ps=1.42 pd=1.42

* top-up during the release hold
* While KICKB is still low after the release, the same weak kick acts again
* whenever the sense current drops back below the threshold. Couplings into VG
* during the hold (the precharge copy's source switching on) otherwise pulled the
* current back under the point where the amplifier is biased, on the first wake
* after a power-up in power-down.
XMKC VG SN top_1 VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=8 as=0.12 ad=0.12 ps=1.42 pd=1.42
XMKD top_1 HOLDB top_2 VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=8 as=0.12 ad=0.12 ps=1.42 pd=1.42
XMKF top_2 ARMB kick VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=8 as=0.12 ad=0.12 ps=1.42 pd=1.42

* release hold
* KICKB rises 1.4 to 2.9 us after the release (ff_hot, tt, ss_cold), so that VA,
* whose node carries the amplifier's 6 pF input, has charged to where the
* amplifier's pair is biased before the amplifier is let go. A 1 us hold let the
* first wake after a power-up in power-down at ss, 1.8 V and 27 C release into a
* pair that was still off, and the core then crept up from 0.2 V for 30 us.
XMDP1 hold_1 ARM VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=20 as=0.12 ad=0.12 ps=1.42 pd=1.42
XMDP2 HOLD ARM hold_1 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=20 as=0.12 ad=0.12 ps=1.42 pd=1.42
XMDN HOLD ARM VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58
XCD VSS HOLD VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=16 as=2.32 ad=2.32 ps=16.58 pd=16.58
XMHP HOLDB HOLD VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 as=0.12 ad=0.12 ps=1.42 pd=1.42
XMHN HOLDB HOLD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 as=0.12 ad=0.12 ps=1.42 pd=1.42

* KICKB holds the amplifier's output device off while the start-up acts
XMBP KICKB HOLDB VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 as=0.12 ad=0.12 ps=1.42 pd=1.42
XMBN KICKB HOLDB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 as=0.12 ad=0.12 ps=1.42 pd=1.42

.ends forvref_start
