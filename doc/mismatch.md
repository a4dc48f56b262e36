# Mismatch of the untrimmed VREF

The untrimmed VREF of a die moves away from 600 mV through the mismatch of a few device pairs. In
the Banba core these are the output copy MP_O against MP_A, MP_A against MP_B, the resistor bodies
and Q1 against Q2. The error amplifier adds its input offset, which reaches VREF multiplied by
G_os, the gain from an offset between VA and VB to VREF. We keep the untrimmed sigma at tt at or
below 3.5 mV, so that the trimmed sigma and the end-code TC drift stay inside their rows.

## Terms at tt

The table gives each term as a sigma at VREF at tt, code 100. The first-cut figures are the
estimates for the first core, which measured 8.25 mV in all. The figures now come from one run of
`make mismatch` (40 fixed-seed samples a group, see below) on the schematic at commit b603277, with
the CAT unit of 1.86 um and the EA's Miller capacitor reset, 5 uA second stage and nulling pfet.
Every block, the EA included, is a schematic here.

| term | first cut | now | budget | how it was measured |
|---|---|---|---|---|
| MP_O against MP_A | 6.4 mV | 1.31 mV | 1.8 mV | lvt PMOS mismatch alone, VREF times the deviation of I_O/I_A |
| MP_A against MP_B | about 1.5 mV | 1.70 mV | 0.8 mV | lvt PMOS mismatch alone, deviation of I_B/I_A times -895 mV |
| amplifier input offset times G_os | 3.2 mV | 1.24 mV | 1.5 mV | every MOS type alone, VB - VA times G_os = 5.62 |
| R3 body | 2.2 mV | 0.84 mV (0.87 mV) | | resistor mismatch alone, R3 read as V(VRO)/I_O |
| R0 body | 1.9 mV | (0.64 mV) | | sensitivity times the kit's sigma |
| R1A and R1B bodies | 0.8 mV | (0.29 and 0.93 mV) | | sensitivity times the kit's sigma |
| all resistors | | 1.52 mV (1.45 mV) | 1.5 mV | resistor mismatch alone |
| Q1 against Q2 | about 0.5 mV | 0.43 mV | 0.5 mV | pnp mismatch alone |
| total | 8.25 mV | 2.12 mV | 2.9 mV | every coefficient on |

The figures in parentheses are sensitivity estimates. The amplifier's term splits into 0.62 mV from
its lvt PMOS load and 1.08 mV from its lvt NMOS input pair, and the standard devices add 0.08 mV.
The trim bench of the `.ci/run` at e8ce726 (the same cells, extracted EA) read an untrimmed sigma of
2.74 mV over its own 40 samples, against the 3.5 mV cap. The CAT step was first sized from 2.26 mV
in this script (1.32 mV at VREF, 0.586 of it). It is now sized from the statistical model's 10,000
dies, which gave 2.67 mV at tt when it was sized and 2.70 mV in that run, so the step is about 1.6
mV (the datasheet, section Statistical model). The 40 seeds of this script still draw below the
model's figure.

The resistor group moves from run to run of the EA's netlist although no core resistor changes.
Adding or removing a device in the EA moves the numbers that the fixed seeds give the core's
resistors, while the MOS and pnp groups read the same. The group read 1.43 mV before the Miller
capacitor reset (0.77 mV for R3), 1.72 mV with the reset alone (ba9f475) and 1.52 mV with the
nulling pfet added (b603277), with every sensitivity below the same to 0.1 mV. The population
figure for the resistors is the estimate of 1.45 mV.

The MP_A against MP_B term is twice its budget. The budget took it as the pair's mismatch seen
through the change of delta-VBE alone, U_T times the current ratio error times G_os, which is about
145 mV per unit of I_B/I_A. With VA and VB held equal by the loop, a current error in branch B lands
on Q2 and R0 as a whole, and Q2 carries only 0.43 of the branch current. The measured sensitivity
is -895 mV per unit, six times larger. Only mirror area helps, since the term scales with
1/sqrt(area), and meeting 0.8 mV alone would take MP_A and MP_B at about 4.5 times their present
384 um² and as much again on VG. The output copy and the amplifier came in under their budgets,
so the total stays under the budget's 2.9 mV.

## Resistor sizes

Each resistor is one res_xhigh_po instance, and its area follows its share of the sigma. The
sensitivities below are dVREF per unit of dR/R at tt, and the body sigma is 4.64 %um / sqrt(w l).

| resistor | value | w × l (um) | area | body sigma | sensitivity | term |
|---|---|---|---|---|---|---|
| R3 | 167.45 kohm | 3.5 × 288.0 | 1009 um² | 0.146 % | +598 mV | 0.87 mV |
| R0 | 40.67 kohm | 4.4 × 88.1 | 388 um² | 0.235 % | -271 mV | 0.64 mV |
| R1A | 425.4 kohm | 1.75 × 360.3 | 631 um² | 0.185 % | +155 mV | 0.29 mV |
| R1B | 407.1 kohm | 1.75 × 344.8 | 603 um² | 0.189 % | -492 mV | 0.93 mV |

R1B is nearly as sensitive as R3, for the same reason as MP_B, so it needs 600 um² where the
budget assumed 400 um². R1A gets the same width as R1B, so that their 4.5 % offset does not depend
on the width bias or the heads.

## Method

scripts/mismatch_terms.py writes one short deck per sample. Each deck starts from an operating
point with nodesets near the working point, runs 10 us of transient and averages VREF, VRO,
VB - VA and the drain currents of the mirror's units from 5 to 10 us. A supply ramp would be the
natural start, but the operating point is about 20 times faster and lands on the same working
point. A deck that lands away from the working point
(VREF outside 0.5 to 0.7 V or VB - VA above 50 mV) stops the script.

Each group of samples keeps one device type's mismatch coefficient and sets all the others in
models_global.spice to zero with a .param placed after the kit's includes. A run with every
coefficient at zero and mismatch on reads the nominal VREF to the microvolt, which shows that the
override takes effect. The samples use seeds 1 to N in every group, so each device draws the same
number in every group, and the groups' errors add up sample by sample to within 12 uV rms of the
run with every coefficient on.

Within a group, each sample's error is split by what the circuit itself shows.

- The output copy term is VREF times the relative change of I_O/I_A, because VREF = I_O R3.
- The amplifier term is the change of VB - VA times G_os, because the loop holds VB - VA at the
  amplifier's own offset. G_os comes from a nominal run with 1 mV in series with the inverting
  input.
- The MP_A against MP_B term is the relative change of I_B/I_A times the sensitivity from a
  nominal run with 0.3 % of the branch current added beside MP_B.
- The R3 term is VREF times the relative change of V(VRO)/I_O.

In the lvt PMOS group these three terms leave 0.009 mV unexplained. R0, R1A and R1B cannot be read
apart in a sample, so their terms are each resistor's sensitivity (a nominal run with its length
1 % longer) times the kit's body sigma for its size. The measured resistor group reads 18 % above
the root sum of these estimates (1.72 against 1.45 mV). One standard deviation of a 40-sample sigma
is 11 %, so this draw sits about 1.7 of them high.

## Running it

`make mismatch` runs 40 samples of every group, 248 short decks, two ngspice at a time, in about a
minute and a half (1 min 25 s for the run above). `make mismatch SAMPLES=8` is enough while sizing.
The table is made again after each change to the amplifier or the core.
