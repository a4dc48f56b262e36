# forvref

forvref is a 0.600 V reference hard macro on SKY130 for the column ADCs of an image sensor. It is a
Banba current-mode bandgap with pnp_05v5 devices at 1:8 and res_xhigh_po resistors, closed by a
two-stage Miller error amplifier. One input device of that amplifier is a configurable analogue
transistor (CAT): a main device plus adjustment units of 1, 2 and 4, whose gates are joined to the
main gate or parked at VSS by three trim pins. A part is trimmed once at test, there is no logic,
and a power-down pin parks every node and precharges the output on wake.

```
  VDD ──┬──────────┬──────────┬──────────┬──────────┬──────────────┐
        │        MP_A       MP_B       MP_O       MP_E        MP_P (4.1 x MP_O, in PC)
  forvref_start    │ VA        │ VB       │ VRO      │ IB           │
  (kicks VG down,  ├─ Q1      R0         R3         └─> EA bias    R3/k ── PC ──┐
   releases at     └─ R1A      ├─ 8 x Q2  │                                     │
   0.55-0.77 I_w)              └─ R1B     └── R_F ──┬───────────────────────────┴── VREF ── 5 pF
        │ KICKB                             forvref_filt  C_F
        └──────> VG <── forvref_ea (CAT pair, PMOS mirror, CS stage, Miller C + nulling R)
                            T2 T1 T0 select the adjustment units on the VA input
  PD ──> forvref_pd: PDB, parks on VG, VA, VB, VRO and VREF, and the precharge window PC,
                     which ends a fixed time after KICKB rises
```

The mirror is built of lvt units, each two W = 2 um, L = 16 um devices in series, so that MP_A and
MP_B hold 384 um^2 and MP_O 448 um^2 for matching. R1A is 4.5 % above R1B, so that below the
working current VA sits above VB and the amplifier itself drives toward more current. The start-up
pulls VG down while it holds the amplifier's output stage through KICKB, releases once a copy of
the mirror current passes a VBE/R threshold, and stays released until PD rises or VDD falls.
During the hold that follows the release its top-up brings the current to 1.5 times that
threshold, close to the working current, so that the amplifier takes over with VG near its final
level. The precharge window then stays open for 6 to 8 us after KICKB rises.

## Pins

| pin | direction | domain | description |
|---|---|---|---|
| VDD | supply | | 1.5 to 1.98 V |
| VSS | supply | | ground |
| PD | input | VDD | power-down when high, every node parked |
| T2, T1, T0 | input | VDD | trim code, T2 the MSB, static CMOS levels; 100 is untrimmed |
| VREF | output | VDD | 0.600 V through the RC filter into up to 5 pF, no DC load |

## Results

The figures below come from the extracted error amplifier and the extracted core (its R1 strings
joined and its dummies dropped), with the start-up, power-down network and filter as schematics,
and the model's from the model bench on the same netlists. They are from one run of `.ci/run` on a
clean clone with an empty HOME on the circuit of commit bcb200d (run at a409598) on 2026-12-26, in
which every row of `signoff run signoff/forvref.toml` passed and the goal model_agreement missed
(below). The column before gives the `.ci/run` at 5fc5feb, whose circuit f98a734 still had, before
the wake was redesigned. Trim samples are 40 fixed seeds at tt and at ss_cold, and the model's are
10,000 dies with one fixed seed. The 40 dies are not the same in the two columns, because the new
start-up, power-down network, filter and amplifier add and drop devices, and each device takes its
draws in turn. The TC view scales every res_xhigh_po body by the kit's tc1 and tc2 at the corner's
temperature, which ngspice leaves out.

| row | limit | this design | before | where |
|---|---|---|---|---|
| function_typical (VREF, code 100, ramps of 1 us and 100 us) | 594 to 606 mV | 599.96 mV | 599.96 mV | tt |
| startup (codes 000, 100, 111, both ramps) | 570 to 630 mV | 589.88 to 604.69 mV | 589.88 to 604.69 mV | all three corners |
| trimmed_sigma (40 samples) | at most 2.0 mV | 0.441 mV | 0.448 mV | tt |
| untrimmed_sigma (code 100, the same 40 samples) | reported; our cap 3.5 mV | 2.482 mV | 2.129 mV | tt |
| sigma_ratio (goal) | at most 0.40 | 0.178 | 0.210 | tt |
| slow_cold_within_9mv (40 samples) | at least 0.95 | 1.00 (40 of 40) | 1.00 (40 of 40) | ss_cold |
| tc_box (codes 000, 011, 100, 111) | at most 75 ppm/C | 11.0 to 62.5 ppm/C (worst ss_cold, code 000) | 11.0 to 62.5 ppm/C | all three corners |
| tc_box_resistor_tc (our row, TC view) | at most 75 ppm/C | 8.5 to 52.9 ppm/C (worst tt, code 111) | 8.5 to 52.9 ppm/C | all three corners |
| supply_current | at most 24 uA | 20.25 uA | 20.25 uA | tt |
| pd_current | at most 100 nA | 2.54 nA | 2.53 nA | ff_hot |
| wake_error (codes 000, 100, 111) | at most 0.6 mV | 0.001 (tt), 0.103 (ss_cold), 0.003 mV (ff_hot) | 0.044, 0.467, 0.002 mV | |
| first_wake_error (our row, codes 000, 100, 111) | at most 0.6 mV | 0.001 (tt), 0.119 (ss_cold), 0.003 mV (ff_hot) | 0.047, 0.510, 0.002 mV | |
| short_pd_wake_error (our row, PD of 40 ns and 1 us) | at most 0.6 mV | 0.001 (tt), 0.082 (ss_cold), 0.003 mV (ff_hot) | 0.032, 0.473, 0.002 mV | |
| wake_error_resistor_tc (our row, TC view) | at most 0.6 mV | 0.001 (tt), 0.215 (ss_cold), 0.002 mV (ff_hot) | 0.93 mV at ss_cold (study deck) | |
| first_wake_error_resistor_tc (our row, TC view) | at most 0.6 mV | 0.001 (tt), 0.261 (ss_cold), 0.002 mV (ff_hot) | 1.04 to 1.07 mV at ss_cold | |
| short_pd_wake_error_resistor_tc (our row, TC view) | at most 0.6 mV | 0.001 (tt), 0.173 (ss_cold), 0.002 mV (ff_hot) | | |
| start_mismatch_wake_error, start_mismatch_first_wake_error (our rows, each of 40 samples) | at most 0.6 mV | 0.059 to 0.124 mV after a later wake, 0.075 to 0.149 mV after the first wake | 0.30 to 0.77 mV after the first wake (review run) | ss_cold |
| the same with the TC (our rows) | at most 0.6 mV | 0.137 to 0.299 mV, 0.182 to 0.342 mV | | ss_cold |
| loop_phase_margin (codes 000, 100, 111) | at least 45 deg | 71.3 (tt), 68.9 (ss_cold), 59.9 deg (ff_hot) | 72.2, 79.1, 60.3 deg | |
| loop_pc_phase_margin (our row, PC held on) | at least 45 deg | 70.4 (tt), 69.5 (ss_cold), 58.9 deg (ff_hot) | 71.3, 78.6, 59.4 deg | |
| start_mismatch_ramp, start_mismatch_wake, start_mismatch_first_wake (our rows, 40 samples at -20 C) | 570 to 630 mV | 587.8 to 600.8 mV after the ramp, 598.5 to 610.0 mV after the wake, 587.8 to 600.8 mV after the first wake | 588.5 to 599.8, 599.5 to 608.8, 588.5 to 599.8 mV | ss at 1.5 V, ff at 1.98 V |
| trim_monotonic (smallest rising step) | at least 0.1 mV | 1.56 (tt), 1.26 (ss_cold), 1.96 mV (ff_hot) | 1.56, 1.27, 1.96 mV | |
| model_sigma (model, 10,000 dies) | at most 2.0 mV | 0.540 mV | 0.543 mV | tt |
| model_agreement (goal) | at most 0.20 | 0.224 (0.540 against 0.441 mV), missed and listed in signoff/pending | 0.212 | tt |
| model_yield (stretch, within 6 mV after trim) | | 100.00 % | 100.00 % | tt |
| model_sigma_ratio (our row) | at most 0.40 | 0.203 | 0.204 | tt |
| model_within_9mv (our row, 1.5 V, -20 C) | at least 95 % | 100.00 % | 100.00 % | ss_cold |
| model_noise_agreement (our row, the model's noise over the whole circuit's) | 0.9 to 1.1 | 0.980 (tt), 0.978 (ss_cold), 0.977 (ff_hot) | 0.984, 0.981, 0.982 | |
| psrr_10k (stretch) | at least 40 dB | 60.8 (tt), 37.8 (ss_cold), 54.8 dB (ff_hot), missed at ss_cold | 58.0, 37.5, 52.6 dB | |
| noise, 10 Hz to 100 kHz (stretch) | at most 80 uVrms | 130.0 (tt), 120.0 (ss_cold), 144.2 uVrms (ff_hot), missed | 123.8, 112.6, 140.2 uVrms | |

The figures before the redesign in the TC rows come from the review of f98a734: its first_wake deck
with every body scaled (1.04 to 1.07 mV), a study deck of this project's (0.93 mV for a later wake,
1.10 mV for the first), and 40 dies of the start bench's seeds (first wake, code 100). The smaller
filter capacitor raised the noise by about 5 %, and the stretch row was out of reach before
(datasheet, section Noise).

The model's trimmed sigma is 0.540 mV and the 40 transistor samples give 0.441 mV, so the goal
model_agreement misses by 0.024. It missed by 0.012 before, on other dies. The cause is not found
yet.

The EA alone (signoff/forvref_ea.toml, extracted, code 100) has an open-loop gain of 79.2 to
81.9 dB at 1 Hz with the core's bias and 9 pF on its output. The planted faults are caught:
cat_weights (adjustment units wired 1, 4, 2) by trim_monotonic, cat_scale (W_U four times too wide)
by model_sigma, and ea_layout by LVS. The loop has a DC gain of 70.3 to 73.9 dB and crosses over at
71 to 132 kHz at the three corners.

At tt the eight codes read 593.48, 595.12, 596.74, 598.36, 599.96, 601.55, 603.12 and 604.69 mV
(codes bench, after one wake at code 000), so the step is 1.56 to 1.64 mV. The step is 0.586 of
the model's untrimmed sigma at tt (2.67 mV over 10,000 dies when it was sized), as the solver gives
for three binary pieces. The model is composed from two block benches, the core closed by the
amplifier and the amplifier alone; it, its fit and the solver are described in the forvref
datasheet, sections Statistical model and Trim step, and the noise's breakdown by block and device
group in its section Noise.

Outside CI, the crossings of process, supply, temperature and passives, in both views, are in
"forvref at the crossings" (`make crossings` and `make waves` on the circuit of bcb200d), the trim
bench's check against woken readings in "The trim bench's readings, checked die by die", the box
TC in 5 C steps in doc/tc_fine.md (extracted EA) and the mismatch terms in doc/mismatch.md
(schematic), both from runs at commit b603277 with the CAT unit of 1.86 um.

## Layout

Two blocks are drawn, the error amplifier and the core. Each has a short script under layout/ that
reads the device sizes and nets from its cell file, draws each distinct device once with the
kit's own Magic generator, and places and wires them with gdstk into build/gds/, which is not
committed. layout/drawing.py holds what the two scripts share: the layer table, the schematic
reader, shapes and vias, and the call into Magic. Devices sit in rows. Every terminal drops in
metal 1 to a metal 2 bus in the channel below its row (drain and source) or above it (gate), and
each net's buses meet on one metal 3 spine, where the ports are labelled. A tap strip runs under
every channel and joins the guard ring around each group of rows.

| block | size | area (signoff's figure) | largest part |
|---|---|---|---|
| forvref_ea | 187.7 um x 371.9 um | 69,799 um^2 | the Miller MIM array, 131 um x 190 um (36 %) |
| forvref_core | 193.5 um x 211.7 um | 40,955 um^2 | the mirror array, 172 um x 75 um |

Each script keeps the order of its matched arrays as small tables, and tests/test_layout.py and
tests/test_core_layout.py check that every matched group's centroid lies within a tenth of a slot
of its array's centre: the CAT pair's main devices, the 1, 2 and 4 units and the fixed units, the
load mirror, the four mirror outputs, Q1 and Q2, and R1A and R1B.

### Error amplifier

![forvref_ea layout](doc/ea_layout.png)

| group | rows | arrangement |
|---|---|---|
| CAT pair | 3 rows of lvt fingers, L = 8 um, in one guard ring | the main devices A (INN) and B (INP) as 12 fingers of W = 15 um each, BAAB repeated in the lower row and ABBA in the upper one, so that both centroids lie at the array's centre; the units in the middle row, the 1 unit in the centre slot and the 2 and 4 units in pairs symmetric about it, with the fixed 3.5 units of B in mirrored pairs of slots (the third unit as two fingers of half its width); dummies at every row end |
| load mirror | 2 rows in the n-well | each of the four devices as 2 fingers of W = 6.5 um in common centroid, t1 t2 d1 d2 in the first row and d2 d1 t2 t1 in the second, with dummies |
| small PMOS | 1 row in the n-well | drive, trim switches, inverters, hold-off, Miller reset, the nulling pfet and power-down devices |
| bias and small NMOS | 2 rows | tail, sink and bias fingers (W = 4 um, L = 4 um) with dummies; switches, parks, inverters, the Miller reset, the nulling nfet and the nulling poly resistor |
| Miller capacitor | 4 columns of 6 MIM units, 30 um x 30 um | column rails joined below the array (OUT), top-plate links joined above it (comp) |

Magic's extraction rules count the metal 4 over each capacitor unit as metal 4 over metal 3
(84 aF/um^2), which gives 1.93 pF between OUT and comp beside the 24 MIM devices. The top plate
lies between the two there, so this capacitance is most likely counted twice. The figures in this
README keep it, and it adds about 4 % to the Miller capacitance.

### Core

![forvref_core layout](doc/core_layout.png)

| group | arrangement |
|---|---|
| mirror | the 21 units of MP_A, MP_B, MP_O and MP_E (6, 6, 7 and 2), each one device of two fingers, W = 2 um and L = 16 um, whose shared middle diffusion is the node between the stacked pair; 7 rows of 3 units, point-symmetric about the centre, which holds MP_O's odd unit, with a dummy unit at each row end |
| precharge copy | MP_P's 9 units (L = 5 um) in one row above the mirror with a dummy at each end, and the precharge's pfet switches at the row's end |
| pnps | a 3 x 3 array at the kit's 6.44 um pitch with Q1 in the centre, inside a ring of 16 dummy pnps |
| R1A and R1B | 8 segments each, w = 1.75 um, in the order D A B B A A B B A A B B A A B B A D, with a dummy segment at each end, joined in series in metal |
| R0 and R3 | one snake body each from the kit's generator, beside the R1 segments with their fingers in the same direction |
| switches | the nfet switches, R3P (one snake) and RSL (one snake of 48 fingers) in their own ring, apart from the matched groups, with the slow switch's 20 um MIM beside them |

The spines sit on the left, the side that faces the EA in the macro, with VA and VB outermost and
side by side. Their routes are close to mirror images but not exact ones, because VA also takes Q1's
emitter and VB R0's head. Magic's extraction gives VA 136 fF and VB 152 fF of wiring, with 49 fF
between them, and VG 428 fF, which stays small against the mirror's own gate capacitance of about
10 pF.

`signoff run signoff/forvref_core.toml` checks the core alone: Magic's and KLayout's DRC, netgen
LVS, and the core_vref row, VREF with the core's extraction closed by the EA's schematic
(benches/core.sp), which reads 597.9 to 600.5 mV over the three corners. Magic puts 3,443 fF of
wiring on the core (`signoff run` at 5fc5feb) and 4,834 fF on the EA with its 24 Miller units
(circuit of bcb200d).

### Extraction

Magic extracts every R1 segment as its own res_xhigh_po, so the core's netlist holds 22 poly
instances against the schematic's 6, and each is a slow behavioural subcircuit in ngspice. `make
layout` therefore draws both blocks, takes Magic's netlist of the core through signoff's
extraction, and writes build/joined/forvref_core.spice with scripts/join_resistors.py. That
script joins each series string into one instance of the summed length, moves the capacitance on
the inner nets to the string's ends so that the total is kept, and writes the kit's fixed-width
subcircuit (RSL at w = 0.35 um) as the scalable model that it calls. It also drops the 50 dummy
devices, whose terminals all sit on one net, because each is a whole model evaluation at every
step and together they made the benches a fifth slower, and keeps every other device and all of
Magic's capacitors. signoff/forvref.toml and signoff/forvref_core.toml sign off on that netlist
(`extracted`), and `-D core_extracted=` takes Magic's own instead.

Against Magic's own netlist (22 poly instances and the 50 dummies), the joined one moves the main
rows as below, from `signoff sim` of the function, codes, wake, first_wake and loop benches at
the three corners on both netlists at commit d3f3f43, four runs at a time each. The trim bench was
not compared, because dropping the dummies changes the random draws of every die.

| row | joined | Magic's own | largest difference |
|---|---|---|---|
| function_typical (tt, code 100) | 599.958 mV | 599.716 mV | 0.242 mV, the 14 extra heads of each R1 string |
| startup (all corners and codes) | 589.88 to 604.69 mV | 589.70 to 604.44 mV | 0.242 mV |
| wake_error | 0.002 to 0.467 mV | 0.002 to 0.466 mV | 0.004 mV |
| first_wake_error | 0.002 to 0.510 mV | 0.002 to 0.510 mV | 0.016 mV |
| loop_phase_margin | 60.3 to 83.6 deg | 60.3 to 81.3 deg | 4.2 deg at ss_cold, code 100 |
| trim_monotonic | 1.267 to 1.961 mV | 1.269 to 1.961 mV | 0.002 mV |
| core-minutes of these five benches | 28.3 | 39.2 | 39 % more on Magic's own |

### MIM over the devices

The MIM capacitor lies between metal 3 and metal 4, so a block whose wiring stays in metal 1 and
metal 2 under the array could carry its capacitor over its own devices. In the EA the 24 units
(131 um x 190 um with their frame, about 24,900 um^2) sit below rows that take about 188 um x
172 um with their spines. Rearranged as 6 columns of 4 units and placed over the rows, with the
metal 3 spines moved out from under it, the array would save about 24,900 um^2, leaving the EA at
about 45,000 um^2. These figures scale the 28-unit array's measured frame (131 um x 221 um) to six
rows. The array's OUT plate would then face the rows' wiring, so it belongs over the bias
and mirror rows rather than over the CAT pair and stage1, which set the margin at the crossings.
In the core only RSL's 20 um MIM (447 um^2) could move over the switches, about 1 % of the block.
These are estimates from the drawn geometry for the macro's floorplan, and neither block is drawn
that way.

## Status

| view | state |
|---|---|
| schematic | all five blocks as transistors (cells/) |
| simulation | every bench of the specification runs in `signoff run` at tt, ss_cold and ff_hot, and every wake also with the poly body's TC put back; crossings, 5 C TC and waveforms, in both views, as make targets |
| layout, extraction, DRC, LVS | the error amplifier and the core are drawn, clean in DRC and matched in LVS, and simulated from their extractions (the core's with its R1 strings joined); the start-up, power-down network and filter are not drawn yet |
| model, solver, datasheet | the statistical model (forvref/model.py) and its bench: the core closed by the amplifier (forvref/model_core.py, benches/model_core.sp), the amplifier alone (forvref/model_ea.py, benches/model_ea.sp), their devices' draws (forvref/model_devices.py) and the composition (forvref/model_bench.py); the optimal-separation solver (forvref/solver.py); the noise breakdown (scripts/noise_breakdown.py); and doc/datasheet.md with the trim procedure |

What is not met or not built yet is listed in signoff/pending, one row each, with its reason.

## Trim procedure

At 1.8 V and 27 C, each of the eight codes is read in turn. For every code the part is put in
power-down, the code is set, PD is released, and VREF is read 30 us later. The code nearest
0.600 V is kept, and a tie goes to the lower code (`forvref.trim.choose_code`). The trim pins must
only change while PD is high, because a pin at a mid level turns on a unit's switch and its park at
once and ties the amplifier input to VSS. The part is woken once before the first reading, as the
codes bench does. Since the EA's Miller capacitor is reset in every power-down, the first wake after
a power-up in power-down reads like any later one (the first_wake_error row), so the extra wake only
keeps the tester's sequence the same as the bench's.

The trim bench runs this search on CI's 80 dies. It wakes each die once at code 000 and reads it
30 us later, as the tester does, and then reads every code at its operating point, solved from that
wake's end state, which takes a fifth of the CPU time of nine wakes. It fails a die whose operating
point is not the running state that the wake reached. On those 80 dies the operating points keep
the same codes as a wake before every code and read within 0.02 mV of it ("The trim bench's
readings, checked die by die").

## Working on it

Two commands set up and test the project on a fresh machine, from its root:

```
python3 -m pip install -r requirements.txt
make test
```

`make test` runs the unit tests, draws the EA and the core and then runs `signoff run` on each
configuration in signoff/. The project needs ngspice 45, the SKY130 kit under `$PDK_ROOT`, Magic (which draws the
kit's devices for the layout), Python 3 with pytest and gdstk (numpy and matplotlib for the
plots), and `signoff`, the sign-off command
of this machine, which holds every figure to the specification's limits in
signoff/forvref.limits.toml. Its last line is the verdict, and only SIGNOFF PASS means signed off.
SIGNOFF OPEN means that everything that failed is listed in signoff/pending. While a block is being
designed, one bench can be run at one corner with
`signoff sim signoff/forvref.toml BENCH --corner tt`.

| target | what it does |
|---|---|
| `make` | the whole circuit at tt: a supply ramp, a power-down and wake per code, and the trim table (code, T2 T1 T0, VREF, error, step, the kept code) |
| `make test` | unit tests, then the sign-off run (CI) |
| `make crossings` | each block's shortest bench at the crossings, the wake benches in both views (extra/crossings.toml), recorded in "forvref at the crossings" |
| `make tc-fine` | the box TC in 5 C steps (extra/tc_fine.toml), recorded in doc/tc_fine.md |
| `make filter-tau` | the output filter's time constant at the three corners, as ngspice runs the kit and with the poly body's TC put back (benches/filter_tau.sp, extra/filter_tau.toml), quoted in the datasheet |
| `make waves` | the start and wake waveforms at every corner and crossing, as ngspice runs the kit and with every poly body's TC put back, plotted to build/waves/, with the release time and settling of each |
| `make trim-check` | the trim bench's operating-point readings against every code read after its own wake, on CI's 40 dies at tt and ss_cold (extra/trim_check.toml, scripts/trim_check.py) |
| `make cpu-minutes` | the CPU-minutes of each bench of signoff/forvref.toml, one bench at a time (scripts/cpu_minutes.py) |
| `make mismatch` | the untrimmed sigma split into its terms (scripts/mismatch_terms.py), recorded in doc/mismatch.md |
| `make tables` | the gm/ID tables in tables/ from the kit's models (scripts/gmid_tables.py) |
| `make layout` | the EA's and the core's GDS in build/gds/ and the core's joined extraction in build/joined/; `make test` and the make targets that simulate run it first |
| `make layout-plot` | doc/ea_layout.png and doc/core_layout.png from those GDS files (scripts/plot_layout.py) |
| `make plots` | the datasheet's plots in doc/: VREF against temperature, the wake, the loop, and the model's distributions beside the trim bench's 40 dies |
| `make model-records` | the model's trim-code histogram and its yield against the step size, from the last model bench run at tt |
| `make noise-breakdown` | the output noise by block and device group at the three corners, the whole circuit's beside the model's, and the amplifier's share by device role, from the last `make signoff` (scripts/noise_breakdown.py) |
| `python3 -m forvref.solver` | the optimal step of a CAT with one to five binary pieces |

scripts/core_netlist.py types out cells/forvref_core.spice, whose mirror is rows of unit devices.

## Benches

| bench | what it does | runs (corners and samples) | CPU-minutes |
|---|---|---|---|
| function | VREF 100 us after a supply ramp of 1 us or 100 us, at a given code | 20 | 3.7 |
| trim | a first wake at code 000 at 1.8 V and 27 C, read 30 us later, then every code at its operating point from that wake's end state, the nearest kept and read 100 us after a supply ramp at the corner (forvref/trim_bench.py) | 80 | 25.5 |
| codes | the eight-code table, after one wake at code 000, each code read 30 us after a wake, and the smallest step | 3 | 4.1 |
| tc | box TC from -20 to 85 C in 15 C steps, each point a supply ramp read at 50 and 60 us, as ngspice sees it and with the poly body's TC put back (forvref/tc_bench.py) | 12 | 22.2 |
| start | a supply ramp at code 000 and a wake at code 111, then the same sample powered up in power-down and woken at code 000, VREF read 40 us after each, and each wake's error from 30 us after PD falls | 80 | 43.2 |
| start_tc | the start deck with every poly body scaled by its TC (forvref/body_tc.py) | 40 | 21.4 |
| supply | supply current from a transient, after the precharge window | 1 | 0.3 |
| pd | supply current in power-down, from a transient | 1 | 0.3 |
| wake | largest VREF error from 30 to 200 us after PD falls | 9 | 4.6 |
| first_wake | the same after the first wake from a power-up in power-down | 9 | 2.1 |
| short_pd | the same after PD pulses of 40 ns and 1 us given to a running part | 18 | 7.0 |
| wake_tc, first_wake_tc, short_pd_tc | the three wake decks with every poly body scaled by its TC (forvref/body_tc.py) | 36 | 13.1 |
| loop | loop gain broken at VG with a Tian probe, every gate load kept on VG, with PC off and held on | 18 | 13.0 |
| psrr | supply rejection at 10 kHz | 3 | 1.1 |
| noise | .noise from 10 Hz to 100 kHz, plus 4kT/R of every poly resistor through its own transfer function, with every generator's share kept for the breakdown (forvref/noise_bench.py) | 3 | 2.1 |
| model | the model's fit from two blocks at the trim condition, the corner's own condition and eight temperatures: the core closed by the amplifier (a power-up, then operating points of every core device's one-sigma draw, the offset step, the line's ends and the noise) and the amplifier alone at the core's bias (every code, every device's draw, the input noise); then 10,000 dies, and the whole circuit's noise deck once to compare (forvref/model_bench.py) | 3 | 7.5 |
| all benches of signoff/forvref.toml | | 336 | 171.1 |

The CPU-minutes are user plus system time, from `make cpu-minutes` on the circuit of bcb200d on an
otherwise idle 8-core machine, which runs each bench alone with `signoff sim` and reads the CPU time
of every process that it waited for. The command benches (trim, tc, start_tc, the wake benches with
the TC, noise and model) run several ngspice decks in each of their runs.

The whole `.ci/run` on a clean clone with an empty HOME (run at a409598) took 194.4 CPU-minutes by
`/usr/bin/time -v` and 26.7 minutes on the same 8 cores. The rest beyond the benches is the unit
tests, the layout and extraction, the planted faults (cat_weights reruns the codes bench at the
three corners and cat_scale the model bench at tt) and the EA's and the core's own configurations.
The plan's budget of 100 CPU-minutes was set on a faster machine, where the `.ci/run` at f98a734 took
71 CPU-minutes. On this machine that same run took 256.4 CPU-minutes and 34.6 minutes, so the run
now takes 0.76 of it, about 54 CPU-minutes on that machine. The trim bench's 80 nine-wake decks took
about 117 CPU-minutes here (82 s each in the codes bench), and reading the codes at their operating
points, proved die by die against those decks ("The trim bench's readings, checked die by die"),
paid for the new wake rows.

The benches built on benches/harness.spice feed the pins through 1 kohm and the supply through
10 ohm and load VREF with 5 pF, the loop bench drives its pins and supply from ideal sources with the
same 5 pF on VREF, and the ea gain bench runs the EA alone from an ideal supply with its pins through
1 kohm.
Benches that start from a supply ramp run their transient with uic, from all nodes at 0 V, because
an operating point at t = 0 can land on a false state of the kit's poly model. ngspice gives the
kit's res_xhigh_po neither a temperature coefficient nor thermal noise, which is why the tc and
noise benches add them back and say so in their output.
