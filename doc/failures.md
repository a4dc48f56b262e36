# Design failures

Each note says what was seen, why, and what fixed it. Unless a note says otherwise, the figures
come from schematic simulations in ngspice at tt, in the block benches that the blocks were first
sized in or in the project's signoff benches named in the note.

## First cut: core and start-up

- **Mirror out of headroom.** With pfet_01v8 units the mirror gate sat near 0.2 V at ss, 1.5 V and
  -20 C, because the standard device needs about 1.1 V of |Vgs| at L = 8 um. The mirror units were
  changed to pfet_01v8_lvt.
- **False operating point.** A transient started from .op found VRO near -7e8 V. The body of the
  kit's res_xhigh_po is a behavioural resistor whose value rises with the voltage across it, so its
  current saturates and Newton can settle on a state with hundreds of volts across it. Every
  transient bench starts from a supply ramp, and the benches that need an operating point take it
  from ngspice's transient operating point with the supplies ramped (optran).
- **PTAT release threshold.** The first start-up compared a PTAT current and never released at
  70 C, while at ss_cold it released with only 5 mV between VA and VB. The dead zone shrinks with
  temperature and a PTAT threshold moves the other way, so the threshold became VBE across a
  resistor.
- **Precharge copy starved.** The precharge node reached only 0.456 V because the small source
  switch dropped 54 mV off the Vgs of MP_P. The switch was widened to W = 40 um, L = 0.25 um.
- **Overshoot as PC fell.** VREF jumped by 27 mV when the window closed, because a precharge copy
  built from 29 long units dumped its channel charge on VG. MP_P became one W = 2.9 um, L = 1 um
  device.
- **Start-up current in power-down.** The block drew 2.7 uA at ff_hot with the mirror parked,
  because the sense node floated to mid-rail. The inverter's NMOS now sits behind the PDB switch and
  a leaking PMOS holds the bias node.
- **Floating precharge source.** Outside the window the source of MP_P floated and settled below
  VSS (-0.45 V in the wake bench at tt). An NMOS now holds it at VSS whenever PCB is high.
- **Relaxation against the error amplifier.** In three of eight mismatch samples of the trim bench
  at tt, the wake ended at 0 V, 1.46 V or a negative VREF. The sense copy follows VG at once, so the
  start-up let go before VA and VB had charged, while the amplifier, still driving VG up from the
  dead zone, pulled the mirror off again. The kick and the amplifier then took turns at a few MHz.
  A stronger kick (W = 2 um, L = 0.5 um) made all eight samples fail, so it was dropped. A larger
  MOS capacitor on the sense node (W = L = 10 um) holds the kick for a few microseconds longer.
  After that change 7 of 8 samples woke at every code.
- **Solver false states on a wake.** The eighth sample still reached VREF = -786 mV on its second
  wake, with VB above 3 V. This is the same saturation of the poly model, reached by a large Newton
  step. With the trapezoidal rule replaced by gear and reltol tightened to 1e-4 (the `[spice]`
  options of signoff/forvref.toml), all 16 samples of `signoff sim signoff/forvref.toml trim
  --corner tt --samples 16` woke at every code.

- **Start-up released 60 ns after a wake (closed by the second start-up).** In the 40-sample trim bench at tt (`signoff run
  signoff/forvref.toml`, stopped during the trim bench), sample 17 read 0 mV at every code. The
  release reference BIAS builds up from VG through MS1 in about 3 us, but SENSE charged in tens of
  nanoseconds, so the kick ended before VA and VB had charged. The error amplifier's input pair was
  still off there, its output stage had been dragged on through the Miller capacitor as VG fell,
  and it drove VG back to VDD; at code 000 the extra 3.5 units on the other input favour that
  side. Attempts, each run in that sample's netlist with only the start-up replaced, and in the
  wake bench (`signoff sim signoff/forvref.toml wake`) or a wake deck of our own:
  1. An RC hold (3.65 Mohm, 1 pF) that kept SENSE low for about 4 us after PD fell. Sample 17
     started, but the kick fought the amplifier for the whole hold and its release threw VG up;
     the wake error became 0.162 mV at tt, 0.736 mV at ss_cold and 0.918 mV at ff_hot (code 000),
     against 0.6 mV.
  2. The same hold with the kick fading over about 1 us (long XMIN, 2 pF on KICK). The release
     was smooth, but the amplifier was left slewing its Miller capacitor and the end of the
     precharge window caught it: VREF was 2.6 mV from final 30 us after the wake at ff_hot.
  3. No hold, with XCS wired as the gate capacitor that its comment had claimed (it was an off
     NMOS with its drain on SENSE). SENSE then sat at the inverter threshold and the start-up and
     the amplifier relaxed against each other for the whole 100 us at ff_hot.
  4. No hold, a 1 pF MIM capacitor on SENSE and a latch (a PMOS from KICK and an NMOS switch on
     PDB) that keeps the start-up released until the next power-down. Run outside the sign-off
     with a wake at code 000 from a deck of our own (error from 30 to 90 us after PD falls): 66 mV
     at tt, 7.4 mV at ss_cold and 57 mV at ff_hot, and sample 17 still read 0 mV. A release that
     comes too early is now final.
  5. The same with the kick fading as in attempt 2: 0.0001 mV at tt, and sample 17 started
     (592.7 mV 30 us after the wake), but at ff_hot VREF ended at 44 mV, and at ss_cold the
     transient's operating point failed.
  The committed start-up is kept, and the case stays open: the release needs a reference that is
  ready before SENSE can rise, and a kick that the amplifier does not have to fight once the core
  is up.
- **Low state at ss_cold (closed by the second start-up).** In `signoff run signoff/forvref.toml` after R3/k became one
  instance, 12 of the 40 samples at ss_cold read 129 to 163 mV at the chosen code, at 1.5 V and
  -20 C, after the supply ramp and a wake. Sample 5, rerun with its nodes saved: VG 0.70 V, VA
  0.29 to 0.34 V and VB 12 mV above VA, the amplifier's output device fully on against the kick,
  SENSE low and KICK at VDD. At that current the pnps do not conduct when cold, so VB - VA is set
  by the mismatch of the mirror and of R1A and R1B, and where it is positive the amplifier holds
  the core there. The kick, a pull-down on VG, cannot overcome the amplifier's output device.
  This is the dead zone of the design review's first case, reached through mismatch. One
  attempt, in sample 5's netlist: a PMOS (W 0.42 um, L 8 um) from VDD into VA with its gate on
  SENSE, so that the kick also feeds branch A. The sample then stayed at 0 V from the supply ramp
  on: with no mirror current, neither MS2 nor MN2 conducted, SENSE floated at 0.60 V, which is the
  inverter's threshold at ss_cold, and KICK sat low. So the zero state at ss_cold holds SENSE by
  leakage alone, and the next start-up needs a defined SENSE there as well as a kick that acts on
  the core itself or an amplifier pull-up weaker than the kick.
- **False state in the precharge resistor.** In the stopped 40-sample run, sample 22 read 1411.91 mV at code 111
  and sample 3 read 963 mV after its own wake (sample 3 was not examined). In sample 22 the nodes
  inside the R3/k string of seven units stood at +-7e8 V after the window, where that string
  carries no current and the poly model's body resistance turns negative at hundreds of volts.
  R3/k is now one instance.

## First cut: error amplifier

- **Units too weak.** With W_U = 0.57 um a unit carried 57% of the main device's current per
  micron (narrow-width effect), which would have given a 0.24 mV step. W_U became 0.70 um, and the
  extra 3.5 units of the opposite device are built from the same units.
- **Nulling resistor.** A plain 60 kohm poly resistor left 42 degrees at ss_cold, because poly rises
  there while 1/gm2 falls. A triode NMOS alone left 2 degrees at ff_hot. Poly and the triode NMOS in
  series track 1/gm2 well enough.
- **Nulling resistor at ff_hot.** In the whole circuit the loop bench read 17 degrees at ff_hot
  with the crossover at 3.2 MHz, and a wake at ff_hot relaxed between the start-up and the loop for
  tens of microseconds (two of three wakes in the wake bench ended near 379 mV). VG sits at 1.22 V
  there, higher than the amplifier was sized for, so the triode NMOS of the nulling resistor (gate
  at VDD, W = 1 um) had too little overdrive and the zero fell below the crossover. At W = 2 um the
  loop bench reads 64 to 128 degrees over the three corners and every wake and start-up row is met
  (`signoff sim signoff/forvref.toml loop`, `wake` and `function`).
- **Crossover too high.** With 16.4 pF the loop crossed at 1.1 to 2.1 MHz, near the zero. The Miller
  capacitor became 20 pF.

## First cut: power-down network

- **Model limits.** A detector NMOS at L = 20 um failed at ss with a negative Pclm in BSIM, and the
  rail-pull PMOS gave parameter warnings at L = 1 and 2 um. Every device was kept at sizes that
  simulate without warnings at all three corners.
- **Detector leakage.** An lvt PMOS detector tracked the corners best but leaks about 9 nA/um at ff,
  so the detector uses a standard PMOS against a long weak NMOS.

## First cut: benches

- **TC from an operating point.** A `dc temp` sweep, and an `.op` at each temperature, landed on
  false states of the poly model at some temperatures (VREF near -0.6 V). Each temperature is now
  its own supply ramp, read after it has settled.
- **TC read before it settled.** Read at 40 and 50 us after the ramp, the corrected run at -20 C
  still moved by 0.1 to 0.3 mV (`signoff sim signoff/forvref.toml tc --corner tt`, codes 011, 100
  and 111; about 6 ppm/C of error). The start-up is late when cold; a 150 us run at tt and -20 C
  shows VREF within 0.01 mV of final by 60 us. The bench now reads at 70 and 80 us and fails where
  those two readings differ by 50 uV or more.
- **TC at ff_hot past its time limit.** In the whole `signoff run`, the four TC runs at ff_hot
  had not finished after 30 minutes (ten minutes, times the patience of 3), so tc_box and
  tc_box_resistor_tc had no value there. One temperature at ff_hot took 128 s for its two
  transients, three to five times as long as at tt, and with a 20-minute limit `signoff sim
  signoff/forvref.toml tc --corner ff_hot`, with nothing else running, still stopped all four
  codes. The bench's limit is now 30 minutes (90 with the patience).
- **No settled reference on the ff process when cold (closed by the second start-up).** ngspice run directly on those four
  decks showed why the runs are slow: at -20 C on the ff process at 1.98 V, a crossing that no
  other bench reaches, VREF sat near 0.45 to 0.48 V and moved by up to 14 mV between its 70 and 80
  us readings, and at code 011 the corrected run read 3 uV. The bench's settling check stops
  there, so the two TC rows have no value at ff_hot. One plain run at code 100 with its nodes
  saved (8 minutes for 80 us) shows a relaxation between the start-up and the amplifier: SENSE
  crosses the inverter's threshold again and again, KICK toggles between 0 and 1.97 V, VG swings
  from 0.89 to 1.33 V and VRO from 0.40 to 0.65 V, while VA and VB stay within about 10 mV of each
  other. The regulated current there seems to sit at the start-up's release threshold; this was
  not checked further. It is the first case for the start-up work that follows, with the
  crossings of the corners.
- **Lost reading.** The first per-temperature deck kept the plain reading as a vector, which the
  second transient's new plot hid, so no point line was printed and the bench failed with no
  reading at any temperature. The readings are kept as control variables.

## Second design: mismatch

- **MP_A against MP_B over its budget (open).** The plan budgeted this term at 0.8 mV, taking the
  A/B current error through the change of delta-VBE alone, about 145 mV per unit of I_B/I_A. With
  VA and VB held equal by the loop, a current error in branch B lands on Q2 and R0 as a whole, and
  `make mismatch` measures -894 mV per unit. At the stacked mirror's 384 um^2 the term is 1.70 mV.
  The output copy came in under its budget, so the core's four terms together (2.51 mV) equal what
  the budget gives them, and the untrimmed sigma meets its cap. Meeting 0.8 mV alone would take
  about 4.5 times the mirror area and gate load on VG.
- **R1B as sensitive as R3.** The resistor budget gave R1 about 400 um^2, but R1B moves VREF by
  -492 mV per unit of dR/R, against +598 mV for R3. R1B and R1A were widened to about 600 um^2.
- **Precharge landing spread.** A single or wide MP_P tracked the mirror only to within 15 to 20 mV
  over the process corners. MP_P now copies the unit's width and stack (9 fingers of W = 2 um, two
  L = 5 um in series), and lands within 4 mV of final at every corner and crossing.
- **Charge injection at the end of PC.** With only its source switched, MP_P's 1.5 pF of channel
  pulled VG down by 50 mV as PC ended and moved VREF by 8 mV. MP_P's gate now joins VG only inside
  the window through a small transmission gate, with a weak pull-up outside it, and the source
  switch follows PCB through a 3 us RC so that the gate lets go first. The step at VREF is 0.07 to
  0.11 mV at tt and 0.09 mV at ff_hot.
- **Operating point at ss_cold.** MP_P's source clamp at L = 20 um stopped the transient operating
  point at ss_cold. It is back at W = 0.42 um, L = 0.5 um.

## Second design: error amplifier and loop

- **Margin of 12 degrees.** With 14 pF of Miller capacitance and a resistor cancelling the output
  pole, the loop crossed at 220 kHz, where the core adds its own lag at VB (15 degrees at 100 kHz,
  70 at 500 kHz) and the output pole sits near 260 kHz with 9 pF of mirror gate on VG. The Miller
  capacitor became 52 pF and the nulling resistor about 2/gm2, so the crossover is 45 to 135 kHz.
- **Poly nulling resistor.** A poly resistor alone left 35 degrees at ss_cold or 41 at ff_hot,
  depending on its length. A triode nfet in series with shorter poly runs against the poly over the
  corners and holds 69 to 91 degrees, and it took the ss_cold wake error from 0.83 to 0.38 mV.
- **A netlist .if in the loop bench** broke the kit's model parameters ("Cannot compute
  substitute"). The pc switch of the loop bench is made of resistors whose values depend on pc.

## Second design: start-up

- **Comparator set by the wrong device.** The reference bias sat so high that the threshold sink
  never saturated, the inverter's threshold set the trip point, and the start-up released near 1.6
  times the working current. MN1 and MN2 were matched at W = 2 um, L = 1 um, RS re-sized, and the
  first inverter skewed.
- **Release before VA and VB had charged.** At ff_hot the amplifier was let go while VA and VB still
  lagged the current, pulled VG up and left the core at zero. A release hold keeps KICKB low for
  0.7 to 1.6 us after the kick stops.
- **Operating point at ss.** A single nfet_01v8 at L = 20 um stopped the transient operating point
  at ss. Long devices are two in series.
- **Poly false state in power-down.** RS and a shorted hysteresis resistor formed a string, and
  DEGEN sat near 40 kV in power-down, so the part never started at ss, 1.98 V and 85 C. RS is one
  instance, the hysteresis is a switched current, and the trickle node is tied to VSS in power-down.
- **Early release on a 5 us ramp.** The supply bench's 5 us ramp released the start-up at 1.58 V of
  VDD and the core stalled at VA = 0.19 V (1.93 uA of supply current). A 0.2 pF ramp hold keeps
  SENSE low while VDD rises faster than about 0.3 V/us.

## Second design: start-up against the amplifier

The three blocks were designed apart and failed together. Each attempt below was run with the
waves bench at tt, ss_cold, ff_hot and the five crossings, codes 000 and 111 (`make waves`, 16
starts and 16 wakes), in the integrated netlist.

1. As designed apart (the amplifier's drive source opened by KICKB, a kick of 9 to 27 uA): every
   wake of the codes bench at tt ended near 0 mV. The kick took VG to about 0.45 V, twice the
   working current, and the amplifier threw VG back to VDD.
2. The Miller path opened by KICKB (the nulling nfet's gate on KICKB), so that stage1 is not dragged
   by VG: the capacitor's plate followed VG's overshoot, and on release it pulled stage1 to 0.3 V,
   which turned the drive fully on. 12 of 16 starts ended near zero.
3. Stage1 held at VDD while KICKB is low, as the start-up was tested: 14 of 16 starts met, and both
   starts on the ff process with high passives ended low (9 and 524 mV). A stage1 at VDD turns the
   nulling nfet off, so its plate floats and the same throw happens on release.
4. As 3, with the amplifier's sink held too: the same two misses.
5. As 4, with the kick weakened to L = 8: the ss_cold ramp stalled at 84 mV, released at VA = 0.45 V
   with the pair not yet biased, in a state where the unbiased amplifier balances the sink.
6. As 4, with the release hold doubled: all starts within 570 to 630 mV but one (556 mV at 55 us on
   ff with high passives), with VG ringing for 20 us.
7. Stage1 tied to the load's diode node instead of VDD, drive and sink held, the longer hold: all 16
   met, but the strong kick still took VG to 0.2 V and the recovery took 25 us at tt.
8. As 7, with the kick at L = 8: all 16 starts and wakes met, with one kick each and VREF within 1 %
   about 10 to 20 us after the release.
9. The first whole run of that design showed a case that no wake bench had: the first wake after a
   power-up in power-down. The trim bench powers up with PD high, and on the ss process at 1.8 V
   and 27 C (the trim condition) code 000, read in that first wake, came out at 211 to 548 mV in 7
   of 40 samples, and 5.5 mV low at ss_cold in the codes bench. In the first wake the start-up's
   reference starts from 0 V, the release comes at the same current, and during the 1 us hold VG
   crept up by 0.1 V (the precharge copy's source switching on couples into VG), so at KICKB the
   current was back near a third of the working current, VA was still near 0.45 V and the pair was
   off. A hold three times longer alone made ss_cold worse (184 mV), because VG kept creeping for
   longer. The kept design adds a top-up to the kick: during the hold the weak kick acts again
   whenever the sense current drops under the threshold, and the hold lasts 2.0 to 3.6 us. Every
   sample that had failed then started, and the codes bench's first reading is within 0.1 mV (tt),
   0.2 mV (ss_cold) and 0.3 mV (ff_hot) of where the steps of the others put it.

## Second design: benches

- **False state of the poly model at t = 0.** In the first whole run of the second design, sample 23
  of the start bench at ss_cold and -20 C read 0.01 mV after the ramp and after the wake. Its deck,
  rerun with the nodes saved, had E2 (the emitter of Q2 below R0) at -1.17e9 V and VB at 1.4 V at
  t = 0, before the supply had risen. The operating point that ngspice solves before a transient had
  landed on the branch of the kit's res_xhigh_po model whose body resistance turns negative at
  hundreds of volts, and the ramp carried that state along. Every bench that starts from a supply
  ramp now runs its transient with uic, from all nodes at 0 V, and the same deck then read 600.08
  and 607.63 mV.
- **False state of the poly model in the transient operating point.** After the start-up's top-up
  was added, the psrr and noise benches at ss_cold gave no figure: the operating point that
  ngspice's optran finds (a 10 us ramp of every source) had VB at 2.9 V, above the 1.5 V supply,
  and Q2's emitter at the same false state of R0, whatever the optran step or ramp. Both benches now
  give the core's VA, VB and Q2's emitter a .nodeset near the working point, and read 600.40 mV at
  ss_cold again. The loop bench, which builds the top level itself, did not meet the state.
- **TC readings at 30 and 40 us.** VREF still crept by 0.1 to 0.8 mV between 30 and 40 us after a
  ramp at every temperature (tt, codes 000 to 111), because the loop's pole-zero doublet from the
  nulling resistor leaves a slow tail after the start. At 85 C it read 597.27, 598.07 and 598.13 mV
  at 30, 40 and 60 us and did not move after that. The TC bench reads at 50 and 60 us and still
  fails where the two readings differ by 50 uV or more.

## Third design: the first wake

The wake bench woke only a part that had been running. Powered up with PD high and released at
40 us, VREF read 30 us later was 0.79 mV low at ff_hot, 5.2 mV low on the ss process at 1.98 V and
85 C and 13.5 mV low on the ff process at 1.98 V and 85 C with high passives (code 000, extracted EA
at 0ceb100), where a later wake read within 0.04 mV at tt and ff_hot. The state that differed was
the charge on the EA's Miller capacitor. After running, comp keeps its running voltage, about
0.11 V above OUT, and with OUT parked at VDD the nulling nfet is off and comp stays above VDD (2.087
against 1.978 V at the end of a 40 us power-down on that crossing, 1.909 against 1.798 V at tt). After
a power-up the capacitor is empty, and the amplifier then has to move about 5.7 pC through the
nulling resistor after the release, which is a slow mode of the loop (10 to 20 us where the
resistor is high). The charge left also depended on how long PD lasted.

Each attempt below was run with a study deck outside the project (power-up in power-down with a
wake at 40 us, a later wake after 40 us of power-down, and a 1 us PD pulse, each read 30 us after
its release against the value at 300 us), at tt, ss_cold, ff_hot and the five crossings, code 000,
on the schematic unless it says otherwise.

1. comp tied to OUT in power-down and to the load's diode node during the release hold, the
   amplifier otherwise unchanged (3 uA second stage, nulling nfet W = 1 um and poly l = 40 um).
   Every wake then came out the same after any history, but the charge at the release was 17 to
   38 mV short of the running one, because the core's current at the release is still well below
   its working value (VG 77 to 205 mV above its final level). The wakes read -1.2 mV on the ss
   process at 1.98 V and 85 C and -4.0 mV on the ff process with high passives, the later wakes
   included. There stage1 sits at 1.2 V, so the nulling nfet's body effect took it to 186 kohm
   (gm2 times the whole resistor about 3.2, against 1.5 to 2.1 elsewhere), and the charge's error
   settled over about 10 us.
2. The drive at the core mirror's current density (W = 3 um), so that the running charge is near
   zero and the tie to OUT in power-down and in the hold sets it exactly. The first wakes at 1.98 V
   read within 0.2 mV, but at 1.5 V and -20 C the loop came up in a false state with VG at 0.05 V
   and VREF at 1.235 V. The drive's largest current with stage1 at its lowest (4.7 uA) was below
   the sink's, which grows with the core's current. The margin also fell to 26 degrees at ff_hot
   and 7 degrees on the ff process at 1.5 V and 85 C, because the nulling nfet's resistance fell
   below 1/gm2 with the drive's larger VSG.
3. A poly-only nulling resistor (l = 55 to 90 um, the nfet removed), and in a second step part of
   it bypassed during a window after the wake (the window driven from the deck). Power-down then
   emptied the capacitor on its own, but the wakes still read up to 3 mV high at ss_cold and up to
   8 mV on the ss process at 1.98 V and 85 C, because the core had not reached its working point
   when the precharge window ended, and the margin swung from 23 to 99 degrees with the length. A
   plain short as the bypass made the loop unstable (the core fell to zero at tt).
4. Attempt 1's reset, with the second stage at 5 uA (drive W = 8.2 um, five sink units, gm2 about
   23 uS) and the nulling resistor scaled with it (nfet W = 6.7 um, poly l = 41 um). The larger gm2
   lowers the nulling resistor that the margin needs, so the charge's remaining error settles
   faster. Every sign-off corner then met the new rows, but on the ff process at 1.98 V and 85 C
   with high passives a wake after a 1 us PD pulse still read -0.82 mV, because the nfet's body
   effect still set the resistor there.
5. Kept: as 4, with a pfet (W = 1 um, L = 2 um, gate at VSS) beside the nulling nfet. It conducts
   where stage1 sits high, at 1.98 V, and is off at 1.5 V and -20 C. On the extracted EA (the same
   study deck at 470149d) the first wake read 0.03 mV at tt, 0.51 mV at ss_cold, 0.00 mV at ff_hot,
   0.25 mV on the ss process at 1.98 V and 85 C and 0.09 mV on the ff process with high passives,
   a later wake and a wake after a 1 us pulse within 0.17 mV of the first, and the margin was 52
   degrees or more over the eight conditions with PC off or held on. Without the reset, the
   amplifier of attempt 4 read -1.96 mV for the first wake on the ff process with high passives and
   0.71 mV for the later wake at ss_cold.

The project's first_wake and short_pd benches, run on the circuit at 0ceb100 (extracted EA) with
the configurations of e8ce726, read these largest errors from 30 us after PD falls, over codes
000, 100 and 111, before and after the change (after: `.ci/run` at e8ce726 and `make crossings` at
b603277):

| corner or crossing | first wake, before / after (mV) | PD pulse of 40 ns, before / after (mV) | PD pulse of 1 us, before / after (mV) |
|---|---|---|---|
| tt | 0.226 / 0.033 | 0.024 / 0.025 | 0.032 / 0.029 |
| ss_cold | 0.176 / 0.499 | 0.071 / 0.130 | 0.426 / 0.451 |
| ff_hot | 0.739 / 0.002 | 0.019 / 0.001 | 0.040 / 0.001 |
| ff_low_hot | 0.044 / 0.007 | 0.001 / 0.000 | 0.002 / 0.008 |
| ff_high_cold | 0.021 / 0.001 | 0.002 / 0.001 | 0.003 / 0.001 |
| ss_high_hot | 4.977 / 0.245 | 0.268 / 0.185 | 0.269 / 0.076 |
| ff_passives_high | 13.398 / 0.097 | 0.857 / 0.201 | 1.360 / 0.037 |
| ss_passives_low | 0.012 / 0.009 | 0.002 / 0.001 | 0.004 / 0.006 |

At ss_cold the first wake now reads worse than before (0.499 against 0.176 mV), because it now
behaves like the later wake, which the wake row reads at 0.457 mV (0.382 mV before).

At the end of a 40 us power-down, comp and OUT now both sit at VDD after either history (1.800 V
at tt, 1.980 V on the ff process at 1.98 V and 85 C with high passives, code 100, extracted EA, the
same study deck at ba9f475). The release still comes after the start-up's fixed hold. The hold
sets the capacitor's charge rather than waiting for it, so the charge at the release stays short of
the running value by 12 to 38 mV, and the larger gm2 and the nulling switch are what make that
harmless. The supply current rises by about 2 uA. At ss_cold the wakes still read about 0.5 mV high
30 us after PD falls. There the precharge leaves VREF about 5 mV high when PC ends, with VG
already settled, and the filter's 3.4 us time constant takes it down. Ending PC later, 6 us after
the release, changed that reading by only 0.04 mV, so the precharge window was left as it was.

The 5 uA second stage cost supply rejection at ss_cold. The `.ci/run` at e8ce726 read 37.2 dB at
10 kHz there, against the stretch row's 40 dB and 43.2 dB before (63.2 dB at tt and 55.1 dB at
ff_hot, both better than before). On the schematic the psrr bench at ss_cold read 44.1 dB with the
second stage at 3 uA and the nulling resistor sized for it, 40.0 dB at 4 uA and 37.7 dB at 5 uA,
with the same reset and nulling pfet in each, and neither the reset nor the pfet moved it by more
than 0.1 dB. The study deck's first wake at ss_cold read 0.68 mV at 3 uA, 0.60 mV at 4 uA and
0.48 mV at 5 uA, so the row that binds was kept and the stretch row is listed in signoff/pending.
The DC rejection at ss_cold falls with the second stage's current too (50.1, 47.9 and 46.8 dB),
which we have not explained yet. The noise stretch row also moved, from 125.1 to 140.5 uVrms at
ff_hot, where the new compensation leaves 61 degrees of margin instead of 88.

## Fourth design: the wake with the resistors' TC

ngspice leaves out the res_xhigh_po body's TC, and with every body scaled by the kit's tc1 and
tc2 (1.123 at -20 C on high passives) the first wake at ss_cold read 1.04 to 1.07 mV 30 us after
PD fell, against 0.50 to 0.51 mV as ngspice runs the kit (first_wake deck at f98a734). A study
deck outside the project, with the first and a later wake and the nodes of the amplifier and the
start-up saved, separated the causes at ss_cold, code 100:

- The start-up released 4.5 us after PD fell, but KICKB rose only at 9.4 us, because the hold's
  long pfets charge their capacitor slowly at 1.5 V and -20 C (4.4 us against 2 us at ff_hot).
- The top-up kept the current at the release threshold through the hold, so the amplifier took
  over with VG 70 mV above its working level (150 mV at ff_hot).
- The loop then rang at about 330 kHz for 10 us. Its phase margin reads 79 degrees, but above the
  crossover the nulling zero holds the loop gain flat at -3 to -6 dB while the phase falls through
  -180 degrees near 300 kHz, so the gain margin is only 4 to 6 dB and the sensitivity peaks at 2.5
  to 2.9 there.
- After the ringing, the Miller charge settled through the nulling resistor with about 4.5 us.
  VG was then within 0.1 mV of its working level, but VREF moves 2.7 mV per mV of VG, so VRO and
  VREF followed that tail. The filter's own time constant with R3 is 3.8 us there (a 20 nA step
  into VREF), so the tail beyond R3 (C_F + 5 pF) was the loop's, not the output node's.

Each attempt below was run with that deck on copies of the cells (the EA as a schematic), at
ss_cold in both views and at the crossings where the attempt could hurt, first wake, code 100:

1. The precharge window timed from KICKB instead of PD, and C_F cut from 8 to 2 pF: 0.76 mV with
   the TC (0.30 mV without). The window no longer ended during the ringing, but the ringing and
   the tail were still there.
2. As 1, with the hold's capacitor halved (KICKB at 7.1 us): 0.49 mV with the TC.
3. The amplifier's tail at 3 uA, the Miller capacitor at 21 units and the drive widened to keep
   stage1 at the load's level: 0.12 mV with the TC at ss_cold, but 0.47 to 0.67 mV on the ff process
   at 1.98 V and 85 C with high passives, where the first stage, at 3 uA, could not pull stage1 up
   while VA sat at 0.42 V in the hold and VG crept down over 20 us. The same with the nulling
   resistor shortened to l = 35 um read 0.21 mV there but left 41.6 degrees of margin on the ff
   process at 1.5 V and 85 C, and shorter still (l = 12 to 30 um) it fell to 10 to 50 degrees.
4. The original amplifier with the release threshold raised by a half during the hold (a second
   resistor beside RS, switched in by ARMB and HOLDB), so that the top-up brings the current to 0.8
   to 1.15 of its working value before KICKB: 0.30 mV with the TC, VG now within 20 mV at the
   hand-over, but the ringing and the tail remained.
5. Kept: 4 with the Miller capacitor at 24 units (45 pF), the nulling resistor lengthened from 41
   to 43 um to keep 59 degrees of margin at ff_hot, the hold at two thirds (KICKB 7.7 us after PD at
   ss_cold with the TC), the window timed from KICKB (8 us from it) and C_F at 4 pF. On the extracted
   EA (first_wake_tc and wake_tc benches) the first wake at ss_cold reads 0.25 to 0.26 mV with the
   TC and 0.08 mV without, a later wake 0.21 and 0.07 mV. With 41 um the wakes read 0.20 and 0.17
   mV with the TC but the margin at ff_hot fell to 55.8 degrees with PC on.

The 2 pF filter of attempt 1 gave the shortest tail, but it raises the output noise, so 4 pF
(2.0 us at tt with R3) was kept. The noise bench then reads 120.0 to 144.2 uVrms against 112.6 to
140.2 before. A window of 6, 8 or 10 us after KICKB moved the first wake at ss_cold by at most
0.03 mV, and the precharge's landing no longer matters: over 16 study dies with mismatch at ss_cold
with the TC, VREF sits +3.8 mV (sigma 1.8 mV) from its final value when PC ends at 15.7 us, and that
decays below 0.03 mV by 30 us with the 2.5 us filter, while the loop's tail leaves 0.21 to 0.30 mV.

## Layout: error amplifier

The checks below are those of `signoff run signoff/forvref_ea.toml` (Magic's and KLayout's DRC,
Magic's extraction and netgen's LVS) on the GDS that layout/forvref_ea.py writes.

- **Empty device cells.** The first call of the kit's Magic generator, `magic::gencell` in a batch
  run, put the device in a subcell of a window that did not exist and wrote an empty GDS. The script
  now loads a cell, sets a box at the origin and calls the device's own draw procedure.
- **Resistor without terminals.** The xhigh_po generator with `vias 0` drew its heads in li1 only,
  so the script found no met1 to drop from. The option was removed and the heads come with met1.
- **Latch-up distance.** With taps only in the ring around each group of rows, Magic reported 76
  n-diffusions farther than 15 um from a p-tap (LU.2) and 10 p-diffusions from an n-tap (LU.3); the
  CAT rows are about 125 um long. A tap strip now runs under every row's channel and joins the ring
  at both ends.
- **Metal 2 spacing at a spine.** One via2 pad, 0.5 um square on a 0.32 um bus, came within 0.14 um
  of the next bus (met2.2). The pad's metal 2 is now as wide as the bus.
- **Planted fault no longer caught.** Once the EA had its layout key, cat_weights patched only the
  schematic, which no bench simulated, so trim_monotonic still passed. The layout takes its nets from
  the schematic, so the fault now draws the EA again before the run and is caught.
- **Phase margin lost at two crossings.** On the extracted EA (`make crossings` at f979db0) the
  margin fell from 54.1 to 46.5 degrees on the fast process with high passives and from 45.7 to
  44.9 degrees on the slow process with low passives, and the wake error at the fast crossing rose
  from 0.65 to 1.12 mV. Taking the wiring capacitance off one net at a time showed that stage1's
  244 fF sets it (58.6 degrees without it). Two changes were tried in that run's setting. A nulling
  poly of l = 30 instead of 40 gave 58 to 61 degrees at the fast crossing but 18 to 23 degrees at
  the slow one and 42.7 degrees at ss_cold. A bus pitch of 1.0 um instead of 0.6 um cut stage1's
  wiring to 209 fF and moved the margins by less than 1.5 degrees. Neither was kept. The sign-off
  corners keep 68 degrees or more, and the two crossings stay open in signoff/pending.

## Layout: core

The checks below are those of `signoff run signoff/forvref_core.toml` on the GDS that
layout/forvref_core.py writes, and of `signoff extract` on it.

- **Snake resistors off their length.** R0, R3, R3P and RSL are each one snake body from the kit's
  generator. With the total length divided evenly over the fingers, RSL's 24 fingers of 20.916 um
  extracted as l = 508.25 against 500, and a length drawn in Magic extracted a few tenths of a
  percent apart from the same cell read back from its GDS. The script now keeps finger lengths on a
  0.01 um grid, extracts each snake once from its written GDS and corrects the finger length by what
  the bends add. Every snake then extracts within 0.05 % of the schematic.
- **RSL under another model name.** At w = 0.35 um Magic extracts the slow-switch resistor as
  sky130_fd_pr__res_xhigh_po_0p35, the kit's fixed-width subcircuit, which calls the scalable model
  with the same w and l. LVS accepts it, and the simulations see the same resistor.
- **Every R1 segment its own instance.** R1A and R1B are eight interdigitated segments each, and
  Magic extracts each segment as its own res_xhigh_po (22 poly instances instead of 6). The
  simulations take the core from a copy in which scripts/join_resistors.py joins each series string
  into one instance of the summed length and moves the capacitance on the inner nets to the string's
  ends, keeping the total. The difference against Magic's own netlist is in the README (section
  Layout).

## Model and trim step

- **False operating points in the model's fit.** The first model bench took one transient operating
  point per condition and reached the other codes and temperatures by `op` from its nodesets. At
  -20 C and at 10 C some codes landed on a second DC solution, about 560 mV with the amplifier's
  inputs 5 mV apart, or on the zero-current state. A DC sweep of temperature from the 27 C point
  jumped to the same state at -20 C. Leaving the trim nets out of the nodesets was not enough (code
  001 at -20 C still read 558 mV, with every unit gate where its code puts it). Every code and
  temperature now gets its own transient operating point (`optran`), and only the one-sigma steps
  start from nodesets of their own code, which keeps every reading within 5 mV of its code's point.
- **Tolerances.** At reltol = 1e-7 a transient operating point took 10 s instead of 2.4 s, and many
  `op` runs fell back to gmin stepping. The transient operating points run at the project's
  tolerances, and only the one-sigma steps at reltol = 1e-6 and vntol = 0.1 nV.
- **Poly body TC from a sensitivity.** Putting the body TC back as the common body sensitivity at one
  temperature times the kit's tc1 and tc2 gave 42 ppm/C at tt, code 111, where the tc bench reads
  49 ppm/C, and up to 13 ppm/C less at ss_cold. The sensitivity is a small difference of large
  terms and moves with temperature. The model bench now alters every head by the body's change at
  each temperature, divided by the head's own TC, and agrees with the tc bench to 1.2 ppm/C at
  every code (model bench and tc bench at 27959c6).
- **Trim step sized from a low 40-die draw.** The step was sized to 0.586 of the 2.26 mV untrimmed
  sigma of 40 transistor samples. The model's 10,000 dies give 2.67 mV at tt. Its responses predict
  each of 40 Monte Carlo samples with only the MOS coefficients on to 7 uV rms (a check outside CI
  that read those samples' drawn thresholds), so the model is right and the 40 seeds are a low draw
  (1.66 mV against 2.21 mV from the MOS terms alone). With the old step the model's trimmed sigma was
  0.615 mV. The CAT unit was widened from 1.59 to 1.86 um, so the step is now 1.60 mV at tt, and the
  model's trimmed sigma is 0.546 mV.
- **cat_scale estimated from the model alone.** Scaling the fitted steps by four in the model's
  records gave a trimmed sigma of 1.84 mV, under the 2.0 mV that the fault must break, so the fault
  looked uncatchable by model_sigma. On the circuit, units four times wider take more of the tail
  current and the step grows five times, to 8.0 mV, and the model bench on the patched copy reads
  2.20 mV (ratio 0.83, superposition error 4.5 mV). The fault is run through the bench, never
  through scaled steps.

- **Loop bench with PC held on.** After the CAT unit was widened, the loop bench's transient
  operating point stayed in the zero-current state at tt with PC held on, in 3 of its 9 runs of the
  PC row (`.ci/run` at d1c71d4). The bench now gives the core's nodes a guess near the working
  point, as the noise bench does, and all 18 runs regulate.

## Model from blocks

- **The core's bench left by ngspice's transient operating point.** The core closed by the
  amplifier, with the start-up on VG, took its operating point from `optran` as the whole circuit
  had. At ff, 1.98 V and -5 C it landed with VG at 0 V and VREF at 1.74 V with every `optran`
  setting tried (60 and 200 us, 10 and 20 us ramps, 50 and 100 ns steps), where a plain transient
  from 0 V with the supply ramped over 10 us settles to 599.66 mV. The bench now powers up in a
  transient (`tran ... uic`, kept from 59.9 to 60 us, 1.2 s) and solves every operating point from
  nodesets at that transient's end. With the default maximum step of a run kept from 59.9 us the
  transient took 22 s, so the step is capped at 0.5 us.
- **The line's ends.** Reached from the 1.8 V point at the trim condition on ss, the 1.5 V end fell
  into a false state of the poly model (VREF at 6.36 V, VG at 0 V): by `op` from the nodesets, by a
  DC sweep in 10 mV and in 2 mV steps (the sweep read 600.4 mV down to 1.516 V, then jumped between
  false states and back), and `optran`, once the supply source carried the power-up's ramp, left the
  whole core at 0 V. Each end now has its own
  power-up and operating point (two runs an end); the line at ss_cold's trim condition reads
  -0.258 mV/V, as the whole circuit's fit had.
- **Pins held at 1.8 V.** The first core bench drove PDB, PCB and the trim pins from fixed sources,
  so at the line's 1.5 V end they sat above the supply. They are now behavioural sources that follow
  VDD, as the harness's pin drivers do.

## Run time

The `.ci/run` at 7bffee7 took 41.5 minutes and 286.4 core-minutes of benches on this machine,
against the 25 minutes of the plan's budget, and the trim bench alone took 154.2 of them. Each
attempt below was timed on copies of one bench's decks, beside the same other load.

- **A longer maximum step.** The codes deck, which every trim sample runs, took 77 s with a maximum
  step of 1 us against 78 s with 0.2 us, because the steps between the wakes are set by the
  truncation error and not by the cap. Not kept.
- **KLU.** The same deck took 72 s with KLU against 81 s with Sparse, and its readings moved by
  less than 1 uV. In the `.ci/run` at 191eb0c, which was stopped, KLU left the loop deck's optran
  stuck at ss_cold for over 15 minutes (41 s with Sparse), and the model bench's noise plots came
  out complex, which its raw reader refuses. In the `.ci/run` at 8de0eb8 it failed trim sample 19
  at tt with a time step too small at the first power-down, where Sparse at the same tolerance
  reads every code. KLU was dropped.
- **A looser tolerance where VREF is only read.** The trim and TC benches read VREF 30 us or more
  after each wake or ramp, long after the kicks that needed reltol = 1e-4. At 1e-3 the codes deck
  took 40 s against 78 s, with its readings at most 8 uV apart. Over 8 trim samples at tt and 8 at
  ss_cold (with KLU) every sample kept its code, the trimmed readings moved by at most 9 uV and
  the untrimmed ones by at most 75 uV, and the bench took 12.7 against 25.2 core-minutes. The TC
  bench at ss_cold and ff_hot moved by at most 0.016 ppm/C and took 6.9 against 13.7
  core-minutes. In the `.ci/run` at eaf0cfe, with the dummies dropped and so other dies, trim
  sample 36 at ss_cold read every code at about -720 mV, a false state of the poly model, where
  the same deck at 1e-4 reads 591.8 to 602.2 mV. Both benches went back to 1e-4, since a false
  state at the looser tolerance cannot be told from a broken die.
- **The layout's dummies.** The drawn core brought 50 shorted dummy devices into the simulations
  (32 pfets of the mirror and precharge rows, 16 pnps and 2 poly segments). Each carries no current
  and is still a whole model evaluation at every step. scripts/join_resistors.py now drops every
  device whose terminals all sit on one net and keeps all of Magic's capacitors. Without mismatch
  the codes deck at tt read the same eight codes to 1 uV with and without them, in 76 s against
  95 s. With mismatch the samples change, because the dummies no longer take their draws from the
  random sequence, so the 40 samples are a different set of dies.

With KLU and the looser tolerance both gone and the dummies dropped, the `.ci/run` at 5fc5feb
took 38 minutes up to the end of signoff/forvref.toml and 267.2 core-minutes of benches, of which
the trim bench took 158.7 (120 runs, the longest 132 s) and the start bench 39.1. Each of the 80
codes decks of the trim bench wakes the part nine times, and about a quarter of its time steps
fall in the first 0.5 us after each power-down edge (the failed KLU run named the drain of the
EA's KICKB switch between comp and the load node there). That is the circuit's own event, and the
trim procedure fixes the wakes, so the run stays past 25 minutes on this machine and is listed in
signoff/pending.

## Run time: the trim bench's readings

The wake rows with the TC and on the start bench's 40 dies added 36 wake decks and 40 start decks
to CI, so the trim bench, the largest share of the run, was cut. Each of its 80 codes decks woke
the part nine times and took about 92 s of CPU on this machine. The bench now wakes each die once at
code 000 (benches/trim_wake.sp), reads that wake as the tester does, and solves every code as an
operating point (benches/trim_codes.sp). Each attempt below ran on 4 dies at tt and 4 at ss_cold:

1. Nodesets on VG, VA, VB, VRO and VREF only: at the nominal die every code reached the running
   state, but a guess with Q2's emitter added and VA 40 mV below VB sent six of eight codes to the
   zero-current state (VREF at 3 uV).
2. Nodesets on every node of the woken end state, read from the wake's raw file as the model bench
   does: six of eight dies had at least one code in the zero-current state. With reltol at 1e-6
   for the operating points, code 010 of a die at tt also came back with VDD at 0.6 uV, a point
   that had not converged, so the readings use 1e-5.
3. Kept: the same without the trim pins' nets and the CAT units' gates, which change with the code.
   All 8 dies, and then all 80 of CI's, reached the running state at every code. The bench now
   fails a die whose operating point shows the start-up kicking, VA and VB more than 5 mV apart,
   VDD off its value, VREF more than 20 mV from the woken reading, or code 000 more than 0.6 mV
   from it, so that none of these states can pass as a reading.

On CI's 80 dies the operating points read within 0.02 mV of the nine-wake deck and keep the same
codes ("The trim bench's readings, checked die by die"). The bench took 25.5 CPU-minutes on this
machine (`make cpu-minutes` on the circuit of bcb200d).

## Open

- **Output noise.** The noise bench reads 112.8 to 140.5 uVrms over the corners on the extracted
  EA (`.ci/run` at 057001a, as at e8ce726), against the 80 uVrms stretch row. The breakdown by block
  and device group is in the datasheet (section Noise): the core alone gives 84 to 90 uVrms, so the
  row is out of reach within the specification's supply, and no attempt to meet it is made.
- **Supply rejection at ss_cold.** 37.2 dB at 10 kHz against the 40 dB stretch row (`.ci/run` at
  e8ce726), a cost of the 5 uA second stage (see the third design above).

The start-up settling after a 1 us supply ramp, which took up to 36.4 us after the release
(`make waves` at c517249), now takes 3.1 to 9.6 us (`make waves` at b603277), and the first wake
after a power-up in power-down is held by its own rows (see the third design above), so both are
closed.
