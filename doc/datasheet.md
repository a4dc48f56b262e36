# forvref datasheet

forvref is a 0.600 V reference hard macro on SKY130 for the column ADCs of an image sensor. It is a
Banba current-mode bandgap (pnp_05v5 devices at 1:8, res_xhigh_po resistors) closed by a two-stage
Miller error amplifier (EA). One input device of the EA is a configurable analogue transistor, so
three trim pins select one of eight codes, about 1.6 mV apart at tt, with no logic on the die. The
output leaves through an RC filter and must only drive a capacitive load. A power-down pin parks
every node, and on the next wake a precharge window brings VREF close to its final value so that it
can be read 30 us after PD falls.

## Pins

| pin | direction | domain | description |
|---|---|---|---|
| VDD | supply | | 1.5 to 1.98 V |
| VSS | supply | | ground |
| PD | input | VDD | power-down when high, every node parked |
| T2, T1, T0 | input | VDD | trim code, T2 the MSB, static CMOS levels, 100 is untrimmed |
| VREF | output | VDD | 0.600 V through the RC filter, up to 5 pF and no DC load |

## Operating conditions

| parameter | min | max | unit |
|---|---|---|---|
| supply VDD | 1.5 | 1.98 | V |
| temperature | -20 | 85 | C |
| load on VREF | | 5 | pF |
| DC load current on VREF | | 0 | A |

The output resistance of VREF is R3 plus R_F, about 207 kohm at tt, so any DC load shifts VREF by
that resistance times its current (1 nA moves it by 0.2 mV). The ADC must therefore sample VREF
onto a capacitor and never draw current from it.

The design is verified at three corners, each a combination of process, supply, temperature and
passive spread from the specification:

| corner | process | VDD | temperature | resistors and capacitors |
|---|---|---|---|---|
| tt | tt | 1.8 V | 27 C | typical |
| ss_cold | ss | 1.5 V | -20 C | high |
| ff_hot | ff | 1.98 V | 85 C | low |

## Where the figures come from

Only the error amplifier is drawn so far. Every transistor figure below is simulated in ngspice 45
with the EA's extracted netlist (capacitance only) and the core, start-up, power-down network and
filter as schematics with estimated wire loads between blocks. The model's figures come from the
model bench on the same netlists. The runs are:

| run | command | commit |
|---|---|---|
| CI | `.ci/run` on a clean clone, which runs `signoff run` on signoff/forvref.toml and signoff/forvref_ea.toml (both ended SIGNOFF PASS); its transistor figures equal those of the `.ci/run` at e8ce726, as the circuit has not changed since | 057001a |
| plots | `make plots`, that is `signoff sim signoff/forvref.toml` with tc, wake and loop at tt, ss_cold and ff_hot and model and trim at tt, then the plot scripts; the distributions plot is drawn again from CI at 057001a, whose model is the block model | b603277 (the circuit of e8ce726) |
| currents | `signoff sim signoff/forvref.toml supply pd --corner tt,ss_cold,ff_hot` | e8ce726 |
| window | the wake bench's deck at code 100, rerun outside the project with the supply current and PC saved | e8ce726 |
| crossings | `make crossings` | b603277 |
| waves | `make waves` | b603277 |

## Supply current

| mode | tt | ss_cold | ff_hot | limit | run |
|---|---|---|---|---|---|
| awake, after the precharge window | 20.24 uA | 17.38 uA | 23.73 uA | at most 24 uA at tt | CI (tt), currents |
| power-down | 0.99 nA | 0.86 nA | 2.52 nA | at most 100 nA at ff_hot | CI (ff_hot), currents |
| precharge window, average | 24.8 uA | 16.1 uA | 33.0 uA | | window |
| precharge window, highest after its first 0.5 us | 62 uA | 43 uA | 82 uA | | window |

All are at code 100 and taken from transients. The window's figures come from the wake bench's
decks, rerun with the supply current saved. As PD falls, the supply also delivers a spike of a few
nanoseconds (132 uA at tt, 51 uA at ss_cold and 187 uA at ff_hot) that charges the gates and
parked nodes. The benches feed the supply through 10 ohm.

## Wake-up

When PD falls, the parks release, the start-up kicks the mirror on, and the precharge window (PC)
opens within 0.1 us. The start-up releases once a copy of the mirror current passes its VBE/R
threshold, and during the release hold that follows its top-up brings the current to 1.5 times
that threshold, close to the working current. KICKB then hands VG to the amplifier. During the
window a copy of the output mirror, 4.1 times MP_O, drives VREF through R3/k, and the window ends a
fixed time after KICKB rises, so that the loop has had time to settle wherever the start-up is
slow. The filter then settles the last few millivolts on its own. VREF is read 30 us after PD falls.

At ss_cold the wake runs as below (first wake's deck at code 100, outside the project, with every
poly body scaled by the kit's TC, circuit of bcb200d; over 16 dies with mismatch the figures moved
by less than 0.2 us, and the landing's sigma was 1.8 mV):

| event after PD falls | TC view | ngspice's view |
|---|---|---|
| release (ARM clears) | 4.5 us | 5.0 us |
| KICKB rises | 7.8 us | 8.2 us |
| PC ends | 15.8 us | 15.4 us |
| VREF when PC ends | 4.5 mV above its final value | 5.1 mV above |
| VG within 1 mV of its working level | 18 us | 18 us |
| VG within 0.1 mV | 25 us | 25 us |
| error 30 us after PD falls | 0.26 mV | 0.12 mV |

The filter time constant is tau = (R3 + R_F)(C_F + C_load). `make filter-tau` drives the filter
through a copy of R3 with a current step, with the 5 pF load and 30 fF of wiring, and reads tau as
the time to 63.2 % (benches/filter_tau.sp, schematic filter, circuit of bcb200d):

| view | tt | ss_cold | ff_hot |
|---|---|---|---|
| as ngspice runs the kit | 1.89 us | 2.29 us | 1.52 us |
| with the poly body's TC | 1.88 us | 2.57 us | 1.32 us |

The specification asks for under 4 us. ngspice gives res_xhigh_po no temperature coefficient, and
with the body's tc1 and tc2 from the kit's model card put back R rises by about 12 % at -20 C.

What is left at 30 us is the loop's own settling, not the filter's. VREF moves 2.7 mV for every mV
of VG, and VG is still a few tens of microvolts off then. The landing error when PC ends decays by
a factor of about 250 before the reading.

| figure | tt | ss_cold | ff_hot | limit | run |
|---|---|---|---|---|---|
| largest error from 30 us after PD falls, codes 000, 100 and 111 | 0.001 mV | 0.103 mV | 0.003 mV | at most 0.6 mV | CI |
| the same with the poly body's TC | 0.001 mV | 0.215 mV | 0.002 mV | at most 0.6 mV (our row) | CI |
| the same after the first wake from a power-up in power-down | 0.001 mV | 0.119 mV | 0.003 mV | at most 0.6 mV (our row) | CI |
| the same with the poly body's TC | 0.001 mV | 0.261 mV | 0.002 mV | at most 0.6 mV (our row) | CI |
| the same after PD pulses of 40 ns and 1 us | 0.001 mV | 0.082 mV | 0.003 mV | at most 0.6 mV (our row) | CI |
| the same with the poly body's TC | 0.001 mV | 0.173 mV | 0.002 mV | at most 0.6 mV (our row) | CI |
| worst of 40 dies at -20 C, later wake and first wake | | 0.124 and 0.149 mV | | at most 0.6 mV each (our rows) | CI |
| the same with the poly body's TC | | 0.299 and 0.342 mV | | at most 0.6 mV each (our rows) | CI |

Here CI is the `.ci/run` on a clean clone at a409598 (circuit of bcb200d), with the EA and the core
extracted.

The EA's Miller capacitor is emptied in every power-down and set near its running charge during
the start-up's release hold, so a wake does not depend on what came before it.

Note that VREF overshoots during the window. The ADC must not use VREF before the reading time.

![VREF after PD falls](wake.png)

VREF after PD falls at codes 000, 100 and 111 (the three curves lie on top of each other), above,
and its distance from the final value, below, with the 0.6 mV band shaded and the 30 us reading
time dashed. From the wake bench at the three corners and scripts/plot_wake.py on the circuit of
bcb200d, with the EA and the core extracted.

## Trim procedure

A part is trimmed once at test, at 1.8 V and 27 C. The trim pins must only change while PD is
high, because a pin at a mid level turns on a unit's switch and its park at once and ties the EA's
input to VSS.

1. Power the part up and wake it once (PD low, then high again). The codes bench reads the codes
   in this order.
2. Set PD high.
3. Set the code on T2, T1 and T0.
4. Set PD low.
5. Read VREF 30 us later.
6. Repeat steps 2 to 5 for each of the eight codes.
7. Keep the code whose reading is nearest 0.600 V. If two codes are equally near, keep the lower
   one.

The trim bench, which runs this search on 40 dies at tt and at ss_cold in CI, wakes each die once
at code 000 as in step 1 and reads it 30 us later, and then reads every code at its operating
point, solved from that wake's end state. On those 80 dies it keeps the same code as the steps
above and reads within 0.02 mV of them (`make trim-check`, recorded in "The trim bench's readings,
checked die by die").

For example, a nominal part at tt reads 593.47, 595.11, 596.74, 598.35, 599.96, 601.55, 603.12 and
604.69 mV at codes 000 to 111 (CI, codes bench), so code 100 is kept with an error of -0.04 mV.

## Results against the specification

The specification's rows come first, then the rows that we added. Every transistor figure is from
the extracted EA with schematic core, and every figure from run CI. Sigma rows on transistors use
40 fixed mismatch seeds, and the model's use 10,000 dies.

| row | limit | figure | corner | source |
|---|---|---|---|---|
| trimmed_sigma | at most 2.0 mV | 0.497 mV | tt | transistors |
| sigma_ratio (goal) | at most 0.40 | 0.182 | tt | transistors |
| slow_cold_within_9mv | at least 0.95 | 1.00 (40 of 40) | ss_cold | transistors |
| tc_box, codes 000, 011, 100 and 111 | at most 75 ppm/C | 11.6 to 63.8 ppm/C, worst at code 000 | all three | transistors |
| supply_current | at most 24 uA | 20.24 uA | tt | transistors |
| pd_current | at most 100 nA | 2.52 nA | ff_hot | transistors |
| wake_error, codes 000, 100 and 111 | at most 0.6 mV | 0.041, 0.457 and 0.002 mV | tt, ss_cold, ff_hot | transistors |
| function_typical, code 100, ramps of 1 and 100 us | 594 to 606 mV | 599.94 mV | tt | transistors |
| startup, codes 000, 100 and 111, both ramps | 570 to 630 mV | 589.90 to 604.67 mV | all three | transistors |
| loop_phase_margin, codes 000, 100 and 111 | at least 45 deg | 72.8, 80.2 and 60.8 deg | tt, ss_cold, ff_hot | transistors |
| trim_monotonic, smallest step | at least 0.1 mV | 1.56, 1.26 and 1.96 mV | tt, ss_cold, ff_hot | transistors |
| untrimmed_sigma, code 100 (reported) | | 2.739 mV | tt | transistors |
| model_sigma | at most 2.0 mV | 0.545 mV | tt | model |
| model_agreement (goal) | at most 0.20 | 0.097 | tt | model against transistors |
| model_yield (stretch) | | 100.00 % | tt | model |
| psrr_10k (stretch) | at least 40 dB | 63.2, 37.2 and 55.1 dB, missed at ss_cold | tt, ss_cold, ff_hot | transistors |
| noise, 10 Hz to 100 kHz (stretch) | at most 80 uVrms | 124.5, 112.8 and 140.5 uVrms, missed | tt, ss_cold, ff_hot | transistors |
| tc_box_resistor_tc (ours, poly body TC put back) | at most 75 ppm/C | 9.2 to 51.6 ppm/C, worst at tt, code 111 | all three | transistors |
| untrimmed_sigma_cap (ours) | at most 3.5 mV | 2.739 mV | tt | transistors |
| start_mismatch_ramp (ours), code 000, -20 C | 570 to 630 mV | 587.0 to 602.9 mV | ss at 1.5 V, ff at 1.98 V | transistors |
| start_mismatch_wake (ours), code 111, -20 C | 570 to 630 mV | 596.8 to 612.0 mV | ss at 1.5 V, ff at 1.98 V | transistors |
| start_mismatch_first_wake (ours), code 000, -20 C, first wake from a power-up in power-down | 570 to 630 mV | 587.0 to 602.9 mV | ss at 1.5 V, ff at 1.98 V | transistors |
| loop_pc_phase_margin (ours), PC held on | at least 45 deg | 71.9, 79.5 and 59.9 deg | tt, ss_cold, ff_hot | transistors |
| first_wake_error (ours), codes 000, 100 and 111 | at most 0.6 mV | 0.033, 0.499 and 0.002 mV | tt, ss_cold, ff_hot | transistors |
| short_pd_wake_error (ours), PD of 40 ns and 1 us | at most 0.6 mV | 0.029, 0.451 and 0.001 mV | tt, ss_cold, ff_hot | transistors |
| model_sigma_ratio (ours) | at most 0.40 | 0.204 | tt | model |
| model_within_9mv (ours), 1.5 V, -20 C | at least 95 % | 100.00 % | ss_cold | model |
| model_noise_agreement (ours), the model's noise over the whole circuit's | 0.9 to 1.1 | 0.980, 0.982 and 0.980 | tt, ss_cold, ff_hot | model against transistors |

The loop has a DC gain of 70.9 to 73.8 dB and crosses over at 61 to 93 kHz at the three corners.

## Trimmed and untrimmed

| figure | untrimmed (code 100) | trimmed | corner | source |
|---|---|---|---|---|
| VREF sigma, 40 dies | 2.739 mV | 0.497 mV | tt | transistors |
| VREF sigma, 10,000 dies | 2.678 mV | 0.545 mV | tt | model |
| VREF sigma at 1.5 V, -20 C, code kept at 1.8 V, 27 C | 2.865 mV (at 1.8 V, 27 C) | 0.928 mV | ss_cold | model |
| VREF of a nominal part | 599.94, 600.68 and 598.06 mV | the same, code 100 is kept | tt, ss_cold, ff_hot | transistors |
| box TC of a nominal part | 28.6, 35.9 and 26.3 ppm/C | 11.6 to 63.8 ppm/C over the codes that trim can keep | tt, ss_cold, ff_hot | transistors |

A trimmed part keeps whichever code cancels its own offset, so its TC is that of the kept code.
The ends of the range differ most (code 000 slopes down with temperature and code 111 is nearly
flat, see the plot below). The model's curves, composed from the core's VREF at code 100 and the EA's
offsets at each temperature, give the same box TC as the tc bench to 0.6 ppm/C, and to 1.0 ppm/C
with the poly body's TC put back, at the four codes at all three corners (CI at 057001a).

## Temperature

![VREF against temperature](vref_temperature.png)

VREF against temperature from -20 to 85 C at codes 000, 100 and 111, each point a supply ramp read
60 us later (tc bench). Solid lines are as ngspice simulates them, and dashed lines have the kit's
res_xhigh_po body TC put back. Run plots (`make plots`, commit b603277), extracted EA with
schematic core.

ngspice leaves out the temperature coefficient of the res_xhigh_po body, so the solid curves slope
down by 25 ppm/C at code 100. On silicon we expect the dashed curves, and the project holds them to
the same 75 ppm/C in a row of its own (tc_box_resistor_tc). Both sets meet the limit at the four
codes simulated (000, 011, 100 and 111).

## Loop stability

![loop gain and phase](loop.png)

Loop gain and phase of the core's loop, broken at VG with a Tian probe, at code 100 with PC off.
The dots mark the crossover and the phase there, and the legend gives the phase margin, which
matches the bench's printed loop.pm_deg within 0.1 degree. Run plots (`make plots`, commit
b603277), extracted EA with schematic core.

## Statistical model

The model (forvref/model.py) writes VREF of one die and the output noise as

VREF(code, T, VDD) = VREF0(T) + G_os (V_os + V_cat(code, T)) + e_core + line (VDD - 1.8 V)

S_VREF(f) = |G_os(f)|^2 S_EA(f) + S_core(f)

and takes every term from two blocks, simulated by the model bench (forvref/model_bench.py) at the
trim condition (1.8 V, 27 C), at the corner's own condition and at eight temperatures from -20 to
85 C, in the same run:

- **The core closed by the EA** (forvref/model_core.py, benches/model_core.sp), at code 100, with the
  start-up on VG, the filter and 5 pF on VRO, and a source in series with the EA's input (VB). It
  powers up in a 60 us transient and solves every operating point from that state. It gives VREF at
  code 100, G_os (VREF's change for 0.2 mV at that source, checked in size and sign against the
  source's 10 Hz transfer), the line (each end from its own power-up), e_core (VREF's response to
  the one-sigma draw of each of the core's devices that carry DC, 80 of its 82: threshold, body
  resistance, pnp IS and BF, with the kit's own sigma for each size), and the core's own noise
  density at VREF: every generator of ngspice's .noise except the EA's, with each poly resistor's
  4kT/R added as the noise bench adds it. G_os(f) over frequency is that run's transfer from the
  series source to VREF.
- **The EA alone** (forvref/model_ea.py, benches/model_ea.sp), biased as the core found it at the same
  condition: IB from the core's bias copy, INP at VB, and its output loaded by VG's capacitance
  (every gate on VG at the operating point, 10.0 pF at tt) and held at VG's voltage by a slow servo
  on INN. It gives the offset at every code (so V_cat and the CAT's step per bit), V_os (the
  offset's response to the one-sigma draw of each of its devices but the nulling resistor, which
  carries no DC, 96 of 97; the adjustment units at code 111 where each is selected) and S_EA, the
  input-referred noise. Its offset at code 100 must equal the core's own VA - VB to 5 uV, since both
  are the EA at balance at the same point.

The start-up's, power-down network's and filter's devices carry no DC into VREF's path and are not
drawn. VREF0 is VREF at code 000 with every draw at zero. Then 10,000 dies with a fixed seed are
trimmed as on the tester. The whole circuit is simulated once, only to compare the model's noise
with the noise bench's deck, and no transistor Monte Carlo run is read. Known-answer tests
(tests/test_model_blocks.py, tests/test_model.py) feed both benches' parsing short synthetic logs
and check the composition, including that a wrong G_os moves the result.

| figure | tt | ss_cold | ff_hot | source |
|---|---|---|---|---|
| untrimmed sigma, code 100, 1.8 V, 27 C | 2.678 mV | 2.865 mV | 2.512 mV | model |
| trimmed sigma, 1.8 V, 27 C (model_sigma, at most 2.0 mV at tt) | 0.545 mV | 0.581 mV | 0.547 mV | model |
| trimmed to untrimmed ratio (our row model_sigma_ratio, at most 0.40 at tt) | 0.204 | 0.203 | 0.218 | model |
| yield within 1 % (6 mV) after trim (model_yield) | 100.00 % | 99.99 % | 100.00 % | model |
| trimmed sigma at the corner's own supply and temperature | 0.545 mV | 0.928 mV | 0.938 mV | model |
| share within 9 mV at the corner's own supply and temperature (our row model_within_9mv at ss_cold) | 100.00 % | 100.00 % | 100.00 % | model |
| 5 to 95 % band of the sigma of a 40-die set | 0.427 to 0.774 mV | 0.396 to 0.878 mV | 0.456 to 0.740 mV | model |
| step, mean of the seven | 1.603 mV | 1.495 mV | 1.719 mV | model |
| G_os, VREF per volt at the EA's input | -5.62 | -5.62 | -5.62 | model (core's bench) |
| input-referred step of each bit | 292, 582, 1154 uV | 272, 542, 1076 uV | 314, 624, 1238 uV | model (EA's bench) |
| output noise, 10 Hz to 100 kHz, at the corner's condition | 121.9 uVrms | 110.7 uVrms | 137.7 uVrms | model |
| the same from the whole circuit (noise bench's deck), and the ratio (our row model_noise_agreement, 0.9 to 1.1) | 124.5 uVrms, 0.980 | 112.8 uVrms, 0.982 | 140.5 uVrms, 0.980 | transistors |

Run CI at 057001a, extracted EA with schematic core. The line term is fitted and printed (-0.35,
-0.26 and -0.56 mV/V at the three corners' trim condition), but each condition's own supply is
simulated, so it is never extrapolated. The steps are read on the EA alone at the input and
reach VREF through G_os; the sum of the bits' steps differs from the simulated codes by at most
0.18 mV at VREF at tt (superposition_mv).

The largest terms at tt are the core's mirror (1.79 mV, mostly the upper device of each series
pair), the core's resistor bodies (1.46 mV) and the EA's offset (1.28 mV, 0.227 mV at its input).
The pnp devices add 0.30 and 0.24 mV (IS and BF) and the CAT units 0.11 mV. These are the figures
that the whole-circuit fit gave before (1.79, 1.46, 1.28, 0.30, 0.24 and 0.11 mV, CI at e8ce726), and
its trimmed sigma, 0.546 mV, is 0.545 mV now: the amplifier alone at the core's bias and the core
closed by the real amplifier compose to the same figures as the whole circuit.

The model's trimmed sigma lies 9.7 % above the 40 transistor dies' 0.497 mV, inside the 20 % of
model_agreement, and the dies' figure lies inside the model's 5 to 95 % band for a 40-die set. The
dies' untrimmed sigma, 2.739 mV, is 2.3 % above the model's. The model's responses were also checked
against 40 Monte Carlo samples with only the MOS coefficients on, outside CI and with the first
CAT unit and the whole-circuit fit (commit 27959c6), by reading each sample's drawn thresholds:
they predicted every sample's VREF to 7 uV rms. That check has not been repeated on the block fit.

![distributions](distributions.png)

VREF of the model's 10,000 dies (grey) and of the trim bench's 40 dies (red) before and after trim,
at tt, 1.8 V and 27 C. Run CI at 057001a (the model's fit and the trim bench's samples of that run,
plotted by scripts/plot_distributions.py), extracted EA with schematic core.

## Noise

The output noise from 10 Hz to 100 kHz misses the 80 uVrms stretch row at every corner: 124.5 uVrms
at tt, 112.8 at ss_cold and 140.5 at ff_hot (noise bench, code 100). The table splits it by block and
device group from ngspice's per-generator integrated noise, the whole circuit's (noise bench, with
each poly resistor's 4kT/R) beside the model's (the core's and the EA's own benches, composed), in
uVrms. Run CI at 057001a, extracted EA with schematic core, table by scripts/noise_breakdown.py
(`make noise-breakdown`) on that run's folders.

| group | tt circuit | tt model | ss_cold circuit | ss_cold model | ff_hot circuit | ff_hot model |
|---|---:|---:|---:|---:|---:|---:|
| pnps, flicker | 63.2 | 65.4 | 63.6 | 64.4 | 63.4 | 65.0 |
| pnps, shot | 21.6 | 22.6 | 20.2 | 20.5 | 24.4 | 25.2 |
| pnps, base and emitter resistance | 1.7 | 1.6 | 1.4 | 1.4 | 2.0 | 1.9 |
| error amplifier | 90.0 | 85.0 | 75.7 | 72.0 | 108.6 | 103.9 |
| R0 | 33.0 | 31.7 | 29.4 | 28.9 | 35.9 | 35.0 |
| R1A and R1B | 15.4 | 15.5 | 14.0 | 14.0 | 17.1 | 17.2 |
| R3 | 13.0 | 13.0 | 12.0 | 11.9 | 13.9 | 13.9 |
| mirror MP_A and MP_B | 29.8 | 29.9 | 29.3 | 29.3 | 30.4 | 30.5 |
| mirror MP_O | 17.4 | 17.4 | 17.4 | 17.3 | 17.2 | 17.1 |
| mirror MP_E | 14.0 | 13.6 | 11.6 | 11.4 | 17.4 | 17.0 |
| precharge copy and switches | 0.0 | 0.0 | 0.0 | 0.0 | 0.0 | 0.0 |
| output filter | 6.4 | 6.4 | 5.9 | 5.9 | 6.8 | 6.8 |
| start-up and power-down | 0.3 | 0.3 | 0.3 | 0.3 | 0.5 | 0.5 |
| bench's pin and supply resistors | 0.0 | 0.0 | 0.0 | 0.0 | 0.0 | 0.0 |
| **total** | **124.5** | **121.9** | **112.8** | **110.7** | **140.5** | **137.7** |

The model's EA row is |G_os(f)|^2 S_EA from the EA alone. Inside the core's bench the EA's own
generators give 87.3 uVrms at tt, and the composition matches them to 0.1 % up to 1 kHz, 1 % at
10 kHz and 4.5 % at 100 kHz, where the EA alone no longer sees the core's impedances at its inputs
(CI at 057001a, the core's and the EA's noise files of the model bench at tt). The core's bench
itself differs from the whole circuit by a few percent in some groups: the EA reads 87.3 against
90.0 uVrms and the pnps' flicker noise 65.4 against 63.2. The flicker term of each pnp of branch B
reads 9.6 % higher in the core's bench than in the whole circuit at every frequency, with the same
operating point. In the whole circuit, taking the harness's 10 ohm supply resistance to 1 mohm
raised that term by 3 %, and then taking its 1 kohm pin resistors to 1 mohm lowered it by 5 %,
although neither carries a signal that should reach that pnp (study runs of the noise deck at
c25dc82, not kept). We have not found the cause, and read the model's noise to the 2 % of its row.

The EA's share splits by device as below, in uVrms, flicker noise apart from the rest (thermal and
shot); same run and script.

| amplifier device | tt flicker | tt other | ss_cold flicker | ss_cold other | ff_hot flicker | ff_hot other |
|---|---:|---:|---:|---:|---:|---:|
| input pair and CAT units | 4.6 | 41.8 | 4.3 | 33.5 | 4.9 | 50.6 |
| load mirror | 2.2 | 14.3 | 2.3 | 12.7 | 2.2 | 16.3 |
| tail | 2.5 | 2.5 | 2.2 | 1.8 | 3.0 | 3.5 |
| bias diode | 48.3 | 48.7 | 43.9 | 38.6 | 54.3 | 62.2 |
| second-stage sink | 23.7 | 24.3 | 21.0 | 19.1 | 27.3 | 31.3 |
| second-stage drive | 2.4 | 8.3 | 2.2 | 6.6 | 2.8 | 10.5 |
| nulling resistor | 0.0 | 12.6 | 0.0 | 10.9 | 0.0 | 14.4 |
| switches | 0.4 | 5.7 | 0.5 | 5.0 | 0.5 | 8.1 |
| **amplifier** | **54.1** | **72.0** | **49.0** | **57.7** | **61.1** | **89.8** |

**The floor.** At tt the EA gives 90 uVrms, the pnps' flicker noise 63, R0 33, MP_A and MP_B 30, the
pnps' shot noise 22, and MP_O, R1A and R1B, MP_E and R3 13 to 17 each.

- **The core alone misses the row.** Without the EA, the core's own noise is 87.4 uVrms at tt (model,
  84.1 at ss_cold and 90.2 at ff_hot), above 80 uVrms even with a noiseless amplifier. Its largest
  term is the pnps' flicker noise. The kit's pnp has KF 4.94e-11 and AF 1.30, so that term falls only
  as I^-0.35, and halving it would take 2^(1/0.35), about seven, times the pnp current, where 3.8 uA
  are left below the 24 uA supply row (20.24 uA at tt). R0's and the mirror's noise scale with the
  same currents, and G_os is fixed by the 1:8 ratio and the 0.6 V output. The plan's architecture
  (Budgets, Noise) adds that the filter keeps about 93 % of the in-band flicker power and that its
  time constant raised to the 4 us limit changes that by under 1 %; those figures were not rerun here.
- **The EA's largest share is its bias line, not its input pair.** The bias diode (W 4, L 4, the IB
  diode that sets the tail and the five second-stage sinks) gives 69 of the 90 uVrms at tt, and the
  sinks themselves 34. Five sinks copying one diode's noise in step against their own five
  independent sources give a ratio of 5 over the root of 5, about 2.2, near the 2.0 read, so we take
  it that the diode's noise reaches VG through the sinks. An RC low-pass between the diode and the
  gates of the tail and the sinks would remove most of it without supply current or capacitance on
  VA and VB. With the bias line silent the EA would fall to about 58 uVrms (the input pair 42, the
  sinks 34, the load 15, the nulling resistor 13 and the drive 9, in root sum of squares), and the
  total at tt to about 104 uVrms, still above 80 because of the core. More EA input area lowers only
  the input pair's 42 uVrms, and the architecture finds that four times the area puts 16 to 28 pF on
  VB and costs 10 to 20 degrees of margin at the slow crossing.

So the row is out of reach within the specification's supply: the core alone sets a floor near
87 uVrms. It stays printed as a missed stretch row at every corner, with its best figure 112.8 uVrms
at ss_cold, and neither supply margin nor VA and VB capacitance is spent on it. The bias-line filter
is not built: it would move the total at tt from 124.5 to about 104 uVrms without meeting the row,
and it would add a time constant to the bias that every wake waits for.

## Trim step

forvref/solver.py finds the separation of the 2^n settings of a CAT with n binary pieces that
leaves the smallest sigma after the nearest setting is kept, by integrating the compensated
distribution. The separation is in percent of the untrimmed sigma.

| pieces | separation | improvement | paper's separation | paper's improvement |
|---|---|---|---|---|
| 1 | 159.6 % | 39.7 % | 158.5 % | 39.7 % |
| 2 | 99.6 % | 65.5 % | 99.0 % | 65.5 % |
| 3 | 58.6 % | 80.7 % | 58.2 % | 80.7 % |
| 4 | 33.5 % | 89.3 % | 33.3 % | 89.3 % |
| 5 | 18.8 % | 94.1 % | 18.7 % | 94.1 % |

The paper is P. Wilson and R. Wilcock, "Optimal Sizing of Configurable Devices to Reduce
Variability in Integrated Circuits" (DATE 2009), Table 1 in Section 4. Its separations for one and
three pieces print as 158.5 % and 58.2 %. For one piece the optimum is exactly 2 sqrt(2/pi) =
159.6 % of sigma, so we take the printed figures as rounded low. The curve is flat near the
optimum, which is why the improvements agree.

forvref has three pieces, so the step is sized to 0.586 of the model's untrimmed sigma at tt, 0.586
x 2.67 mV = 1.56 mV (the model read 2.67 mV when the step was sized, and 2.68 mV in CI at 057001a).
The CAT unit of 1.86 um gives 1.60 mV. The model's records (below, from the fit of CI at 057001a)
show how little the trimmed sigma depends on the exact step near there.

| step | trimmed sigma | yield within 6 mV |
|---|---|---|
| 0.80 mV | 1.860 mV | 97.16 % |
| 1.20 mV | 0.961 mV | 99.82 % |
| 1.60 mV (design) | 0.545 mV | 100.00 % |
| 2.00 mV | 0.594 mV | 100.00 % |
| 3.21 mV | 0.936 mV | 100.00 % |
| 6.41 mV | 1.856 mV | 100.00 % |

The trim picks code 100 for 24 % of the dies and the end codes 000 and 111 for 1.5 % and 6.7 %
(`python3 -m forvref.model FIT --records`, as `make model-records` runs it, on that fit).

## Limits of the design

The following is not met:

| item | figure | limit | run |
|---|---|---|---|
| output noise, 10 Hz to 100 kHz (stretch) | 112.8 to 140.5 uVrms over the corners, out of reach: the core alone gives 84 to 90 uVrms (section Noise) | 80 uVrms | CI |
| supply rejection at 10 kHz (stretch) | 37.2 dB at ss_cold (63.2 dB at tt, 55.1 dB at ff_hot) | at least 40 dB | CI |

Most of the noise comes from the devices; the section Noise splits it by block and device group. At ff_hot the noise rose from 125.1 to 140.5 uVrms with the EA's new
compensation, whose lower margin there (61 degrees instead of 88) lifts the noise near the
crossover. The supply rejection at ss_cold fell from 43.2 to 37.2 dB when the EA's second stage went
from 3 to 5 uA. The 5 uA are what keeps the wake at ss_cold within its row (0.68 to 0.81 mV at 3 uA,
0.60 mV at 4 uA with 40.0 dB), so we kept them (Design failures, section Third design: the first
wake). The wiring capacitance that the layout adds on the EA's first stage costs the crossings some
margin, as "forvref at the crossings" (section Results) describes, but every crossing now meets the
limits that the specification sets at its own corners.

The figures in this datasheet come from the runs its table names, with the EA extracted and the
core still a schematic. The core has since been drawn, and the README (section Results) gives
every row on both extractions beside these figures. The start-up, power-down network and filter
are not drawn yet, so their figures carry estimated wire loads. Magic's extraction puts 2.25 pF between OUT and comp for the metal 4 over
the EA's MIM units, which most likely counts that capacitance twice and adds about 4 % to the
Miller capacitance in every figure here.

The model is linear in each device's mismatch about the nominal operating point, and it leaves out
the MIM capacitors, which carry no DC, and the start-up's, power-down network's and filter's devices,
which carry no DC into VREF's path. It reads the codes from the EA's operating points at the core's
bias at code 100, while the transistor benches read them 30 us after a wake, so what VREF still
moves by then (up to about 0.5 mV at ss_cold) is not in it.
