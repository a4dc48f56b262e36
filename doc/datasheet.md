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
| CI | `.ci/run` on a clean clone, which runs `signoff run` on signoff/forvref.toml and signoff/forvref_ea.toml (both ended SIGNOFF PASS) | e8ce726 |
| plots | `make plots`, that is `signoff sim signoff/forvref.toml` with tc, wake and loop at tt, ss_cold and ff_hot and model and trim at tt, then the plot scripts | b603277 (the circuit of e8ce726) |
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
opens within 0.1 us. During the window a copy of the output mirror, 4.1 times MP_O, drives
VREF through R3/k. PC closes after 10.4 us at tt, 11.4 us at ss_cold and 9.8 us at ff_hot, and the
filter then settles the last few millivolts on its own. VREF is read 30 us after PD falls.

From a supply ramp with PD low, the start-up releases 4.0 to 10.5 us after the ramp at the corners
and crossings, and VREF then settles within 1 % in 3.1 to 9.6 us. After a wake the release comes
2.9 to 10.1 us after PD falls, and the first wake after a power-up in power-down releases and
settles like a later one (`make waves` at b603277, extracted EA with schematic core). The startup
row reads VREF 100 us after the ramp.

The filter time constant is tau = (R3 + R_F)(C_F + C_load). `make filter-tau` drives the filter
through a copy of R3 with a current step, with the 5 pF load and 30 fF of wiring, and reads tau as
the time to 63.2 % (benches/filter_tau.sp, schematic filter). At ss_cold, with res and cap high, it
reads 3.36 us (2.72 us at tt). ngspice gives res_xhigh_po no temperature coefficient. With the
body's tc1 and tc2 from the kit's model card put back, R rises by about 12 % at -20 C and tau
becomes 3.77 us, still under the specification's 4 us (`make filter-tau` at c1195d5).

| figure | tt | ss_cold | ff_hot | limit | run |
|---|---|---|---|---|---|
| largest error from 30 us after PD falls, codes 000, 100 and 111 | 0.041 mV | 0.457 mV | 0.002 mV | at most 0.6 mV | CI |
| the same after the first wake from a power-up in power-down | 0.033 mV | 0.499 mV | 0.002 mV | at most 0.6 mV (our row) | CI |
| the same after PD pulses of 40 ns and 1 us | 0.029 mV | 0.451 mV | 0.001 mV | at most 0.6 mV (our row) | CI |
| precharge window | 10.4 us | 11.4 us | 9.8 us | | window |
| highest VREF during the window | 645 mV | 617 mV | 645 mV | | window |

The EA's Miller capacitor is emptied in every power-down and set near its running charge during
the start-up's release hold, so a wake does not depend on what came before it. The first wake
after a power-up, a wake after 40 us of power-down and a wake after a PD pulse of 40 ns or 1 us
read within 0.05 mV of each other 30 us after PD falls.

Note that VREF overshoots by up to 45 mV during the window, 5 to 10 us after PD falls. The ADC
must not use VREF before the reading time.

![VREF after PD falls](wake.png)

VREF after PD falls at codes 000, 100 and 111 (the three curves lie on top of each other), above,
and its distance from the final value, below, with the 0.6 mV band shaded and the 30 us reading
time dashed. Run plots (`make plots`, commit b603277), extracted EA with schematic core.

## Trim procedure

A part is trimmed once at test, at 1.8 V and 27 C. The trim pins must only change while PD is
high, because a pin at a mid level turns on a unit's switch and its park at once and ties the EA's
input to VSS.

1. Power the part up and wake it once (PD low, then high again). The codes and trim benches
   read the codes in this order.
2. Set PD high.
3. Set the code on T2, T1 and T0.
4. Set PD low.
5. Read VREF 30 us later.
6. Repeat steps 2 to 5 for each of the eight codes.
7. Keep the code whose reading is nearest 0.600 V. If two codes are equally near, keep the lower
   one.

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
| model_sigma | at most 2.0 mV | 0.546 mV | tt | model |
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
| model_sigma_ratio (ours) | at most 0.40 | 0.202 | tt | model |
| model_within_9mv (ours), 1.5 V, -20 C | at least 95 % | 100.00 % | ss_cold | model |

The loop has a DC gain of 70.9 to 73.8 dB and crosses over at 61 to 93 kHz at the three corners.

## Trimmed and untrimmed

| figure | untrimmed (code 100) | trimmed | corner | source |
|---|---|---|---|---|
| VREF sigma, 40 dies | 2.739 mV | 0.497 mV | tt | transistors |
| VREF sigma, 10,000 dies | 2.701 mV | 0.546 mV | tt | model |
| VREF sigma at 1.5 V, -20 C, code kept at 1.8 V, 27 C | 2.893 mV (at 1.8 V, 27 C) | 0.949 mV | ss_cold | model |
| VREF of a nominal part | 599.94, 600.68 and 598.06 mV | the same, code 100 is kept | tt, ss_cold, ff_hot | transistors |
| box TC of a nominal part | 28.6, 35.9 and 26.3 ppm/C | 11.6 to 63.8 ppm/C over the codes that trim can keep | tt, ss_cold, ff_hot | transistors |

A trimmed part keeps whichever code cancels its own offset, so its TC is that of the kept code.
The ends of the range differ most (code 000 slopes down with temperature and code 111 is nearly
flat, see the plot below). The model's curves give the same box TC as the tc bench to 0.6 ppm/C,
and to 1.2 ppm/C with the poly body's TC put back, at the four codes at tt and ss_cold.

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

The model (forvref/model.py) writes VREF of one die as

VREF(code, T, VDD) = VREF0(T) + G_os (V_os + V_cat(code, T)) + e_core + line (VDD - 1.8 V)

where V_os is the EA's input offset, V_cat the CAT's input shift with its units' own mismatch, and
e_core everything else. The model bench (forvref/model_bench.py) fits every term at each corner
from operating points of the whole circuit in the same run. It reads each device's one-sigma
response by moving that device's threshold, body resistance, or pnp IS and BF by the kit's own
mismatch sigma for its size, and it finds VREF at all eight codes over -20 to 85 C, the line and
the noise density. Then 10,000 dies with a fixed seed are trimmed as on the tester. No transistor
Monte Carlo run is read.

| figure | tt | ss_cold | source |
|---|---|---|---|
| untrimmed sigma, code 100, 1.8 V, 27 C | 2.701 mV | 2.893 mV | model |
| trimmed sigma, 1.8 V, 27 C (model_sigma, at most 2.0 mV at tt) | 0.546 mV | 0.588 mV | model |
| trimmed to untrimmed ratio (our row model_sigma_ratio, at most 0.40) | 0.202 | 0.203 | model |
| yield within 1 % (6 mV) after trim (model_yield) | 100.00 % | 100.00 % | model |
| trimmed sigma at the corner's own supply and temperature | 0.546 mV | 0.949 mV | model |
| share within 9 mV at 1.5 V and -20 C (our row model_within_9mv) | | 100.00 % | model |
| 5 to 95 % band of the sigma of a 40-die set | 0.431 to 0.716 mV | 0.420 to 0.841 mV | model |
| step, mean of the seven | 1.602 mV | 1.495 mV | model |
| G_os, VREF per volt of offset at INP | -5.61 | -5.61 | model |

The line term is fitted and printed (-0.35 mV/V at tt, -0.26 mV/V at ss_cold), but each
condition's own supply is simulated, so it is never extrapolated. The noise density integrates to
123.8 uVrms at tt from 10 Hz to 100 kHz, beside the noise bench's 124.5 uVrms.

The largest terms at tt are the core's mirror (1.79 mV, mostly the upper device of each series
pair), the core's resistor bodies (1.46 mV) and the EA's offset (1.28 mV). The pnp devices add
0.30 and 0.24 mV (IS and BF) and the CAT units 0.11 mV.

The model's trimmed sigma lies 9.7 % above the 40 transistor dies' 0.497 mV, inside the 20 % of
model_agreement, and the dies' figure lies inside the model's 5 to 95 % band for a 40-die set. The
dies' untrimmed sigma, 2.739 mV, is 1.4 % above the model's. The model's responses were also checked
against 40 Monte Carlo samples with only the MOS coefficients on, outside CI and with the first
CAT unit (commit 27959c6), by reading each sample's drawn thresholds: they predict every sample's
VREF to 7 uV rms.

![distributions](distributions.png)

VREF of the model's 10,000 dies (grey) and of the trim bench's 40 dies (red) before and after trim,
at tt, 1.8 V and 27 C. Run plots (`make plots`, commit b603277), extracted EA with schematic core.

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
x 2.67 mV = 1.56 mV (the model read 2.67 mV when the step was sized and 2.70 mV in the run above). The CAT unit of 1.86 um gives 1.60 mV. The model's records (below) show how
little the trimmed sigma depends on the exact step near there.

| step | trimmed sigma | yield within 6 mV |
|---|---|---|
| 0.80 mV | 1.876 mV | 96.92 % |
| 1.20 mV | 0.972 mV | 99.87 % |
| 1.60 mV (design) | 0.546 mV | 100.00 % |
| 2.00 mV | 0.599 mV | 100.00 % |
| 3.20 mV | 0.942 mV | 100.00 % |
| 6.41 mV | 1.848 mV | 100.00 % |

The trim picks code 100 for 24 % of the dies and the end codes 000 and 111 for 1.8 % and 6.8 %
(`make model-records` after the plots run).

## Limits of the design

The following is not met:

| item | figure | limit | run |
|---|---|---|---|
| output noise, 10 Hz to 100 kHz (stretch) | 112.8 to 140.5 uVrms over the corners | 80 uVrms | CI |
| supply rejection at 10 kHz (stretch) | 37.2 dB at ss_cold (63.2 dB at tt, 55.1 dB at ff_hot) | at least 40 dB | CI |

Most of the noise comes from the devices. On the schematic they gave 116 to 130 uVrms and the poly
resistors 40 to 44 uVrms. At ff_hot the noise rose from 125.1 to 140.5 uVrms with the EA's new
compensation, whose lower margin there (61 degrees instead of 88) lifts the noise near the
crossover. The supply rejection at ss_cold fell from 43.2 to 37.2 dB when the EA's second stage went
from 3 to 5 uA. The 5 uA are what keeps the wake at ss_cold within its row (0.68 to 0.81 mV at 3 uA,
0.60 mV at 4 uA with 40.0 dB), so we kept them (Design failures, section Third design: the first
wake). The wiring capacitance that the layout adds on the EA's first stage costs the crossings some
margin, as "forvref at the crossings" (section Results) describes, but every crossing now meets the
limits that the specification sets at its own corners.

The core, start-up, power-down network and filter are not drawn yet, so their figures carry
estimated wire loads. Magic's extraction puts 2.25 pF between OUT and comp for the metal 4 over
the EA's MIM units, which most likely counts that capacitance twice and adds about 4 % to the
Miller capacitance in every figure here.

The model is linear in each device's mismatch about the nominal operating point, and it leaves out
the MIM capacitors, which carry no DC. It reads the codes from operating points, while the
transistor benches read them 30 us after a wake, so what VREF still moves by then (up to about
0.5 mV at ss_cold) is not in it.
