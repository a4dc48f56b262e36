# forvref at the crossings

The sign-off corners pair the slow process with the cold end at 1.5 V and the fast process with
the hot end at 1.98 V. The specification's ranges allow the other pairings too, so each block's
shortest bench was run once more at the crossings below, outside CI, with `make crossings`
(configuration extra/crossings.toml). Every figure here comes from the extracted error amplifier
and the extracted core (its R1 strings joined and its dummies dropped) with the other three blocks
as schematics, from one run of `make crossings` on 2026-12-26 on the circuit of commit bcb200d. The
start and wake waveforms come from `make waves` on the same circuit. Each wake is read in two
views: as ngspice runs the kit, and with every res_xhigh_po body scaled by the kit's tc1 and tc2
at the crossing's temperature (the TC view), which ngspice leaves out.

| crossing | process | VDD | temperature | resistors and capacitors |
|---|---|---|---|---|
| ss_low_cold | ss | 1.5 V | -20 C | high (the ss_cold corner) |
| ff_low_hot | ff | 1.5 V | 85 C | low |
| ff_high_cold | ff | 1.98 V | -20 C | low |
| ss_high_hot | ss | 1.98 V | 85 C | high |
| ff_passives_high | ff | 1.98 V | 85 C | high |
| ss_passives_low | ss | 1.5 V | -20 C | low |

## Results

VREF is read 100 us after supply ramps of 1 and 100 us at codes 000, 100 and 111 (function bench).
The wake errors are the largest from 30 us after PD falls, at the same codes: after a 40 us
power-down of a running part (wake bench, to 200 us), after the first wake from a power-up in
power-down (first_wake bench, to 200 us) and after PD pulses of 40 ns and 1 us (short_pd bench, to
about 160 us), each in both views (the wake_tc, first_wake_tc and short_pd_tc benches). The loop
figures are over the same codes, with PC off and held on, and the smallest step is that of the
codes bench.

| crossing | VREF (mV) | wake error, plain / TC (mV) | first wake, plain / TC (mV) | short PD, plain / TC (mV) | phase margin, PC off / on (deg) | DC loop gain (dB) | crossover (kHz) | smallest step (mV) | power-down (nA) |
|---|---|---|---|---|---|---|---|---|---|
| ss_low_cold | 595.5 to 604.5 | 0.102 / 0.215 | 0.119 / 0.261 | 0.082 / 0.173 | 68.9 / 69.5 | 70.3 | 96 to 132 | 1.26 | 0.88 |
| ff_low_hot | 589.9 to 603.6 | 0.003 / 0.003 | 0.003 / 0.003 | 0.003 / 0.003 | 51.7 / 50.6 | 70.5 | 73 to 76 | 1.90 | 2.43 |
| ff_high_cold | 593.0 to 604.0 | 0.001 / 0.001 | 0.001 / 0.001 | 0.001 / 0.001 | 66.6 / 65.8 | 73.1 | 117 to 149 | 1.52 | 0.95 |
| ss_high_hot | 591.5 to 604.0 | 0.020 / 0.002 | 0.033 / 0.003 | 0.047 / 0.004 | 73.7 / 72.8 | 74.3 | 49 to 51 | 1.74 | 1.35 |
| ff_passives_high | 590.3 to 604.1 | 0.029 / 0.003 | 0.042 / 0.002 | 0.087 / 0.008 | 80.4 / 79.8 | 73.5 | 48 to 52 | 1.93 | 2.54 |
| ss_passives_low | 595.3 to 604.7 | 0.003 / 0.003 | 0.003 / 0.004 | 0.002 / 0.002 | 52.5 / 50.6 | 64.9 | 117 to 140 | 1.31 | 0.88 |

Every crossing starts, regulates, trims monotonically and meets the limits that the specification
sets at its own corners, and our own wake rows in both views. The largest wake error is at the slow
cold crossing (the ss_cold corner) in the TC view, 0.26 mV for the first wake, where the raised
bodies slow the loop and the filter. At 85 C the TC view lowers the bodies and every wake reads
within 0.01 mV. The lowest margins are on the fast process at 1.5 V and 85 C and on the slow process
with low passives, 50.6 degrees with PC held on.

The design before this one (circuit of f98a734, `make crossings` at d3f3f43, ngspice's view only)
read:

| crossing | VREF (mV) | wake error (mV) | first wake (mV) | short PD (mV) | phase margin, PC off / on (deg) | DC loop gain (dB) | crossover (kHz) | smallest step (mV) | power-down (nA) |
|---|---|---|---|---|---|---|---|---|---|
| ss_low_cold | 595.5 to 604.5 | 0.467 | 0.510 | 0.473 | 79.1 / 78.6 | 70.0 | 68 to 93 | 1.26 | 0.88 |
| ff_low_hot | 589.9 to 603.6 | 0.013 | 0.013 | 0.014 | 52.0 / 51.1 | 70.0 | 59 to 65 | 1.90 | 2.43 |
| ff_high_cold | 593.0 to 604.0 | 0.001 | 0.001 | 0.001 | 71.4 / 69.8 | 73.1 | 95 to 117 | 1.52 | 0.94 |
| ss_high_hot | 591.5 to 604.0 | 0.221 | 0.281 | 0.193 | 72.8 / 72.4 | 74.1 | 39 to 42 | 1.74 | 1.34 |
| ff_passives_high | 590.3 to 604.1 | 0.042 | 0.088 | 0.211 | 79.4 / 79.9 | 73.0 | 37 to 43 | 1.92 | 2.53 |
| ss_passives_low | 595.3 to 604.7 | 0.009 | 0.010 | 0.008 | 57.7 / 56.1 | 65.3 | 92 to 110 | 1.31 | 0.88 |

In ngspice's view the wake errors at ss_low_cold fell from 0.47 to 0.51 mV to 0.08 to 0.12 mV, and
at ss_high_hot from 0.19 to 0.28 mV to 0.02 to 0.05 mV. The 24-unit Miller capacitor cost 0.5
degrees of margin on the fast process at 1.5 V and 85 C and 5.5 degrees on the slow process with
low passives (Design
failures, section Fourth design: the wake with the resistors' TC).

## Starts and wakes

The waves bench (extra/waves.toml) starts the part in two ways at every sign-off corner and
crossing, at codes 000 and 111, in both views (the waves and waves_tc benches). With first=0 it
comes up from a 1 us supply ramp, and with first=1 it comes up in power-down and is first woken at
40 us. Both runs then go down at 60 us and wake again at 100 us. The release is taken where KICKB
rises, counted from the start of the ramp or from the fall of PD. VREF has settled once it stays
within 1 % of its value at the end of its window, which for the first wake is 20 us after it and for
the others 60 us. Each logic net is read against half the supply at that instant. The figures come
from `make waves` on the circuit of bcb200d, with the EA and the core extracted (the core's R1
strings joined) and the other blocks as schematics. Each cell gives the release and the settling
after it, in us.

| corner | code | ramp start, ngspice / TC | first wake, ngspice / TC | later wake, ngspice / TC |
|---|---|---|---|---|
| tt | 000 | 5.0, 3.4 / 5.0, 1.9 | 4.4, 4.5 / 4.4, 4.4 | 4.3, 4.2 / 4.4, 4.1 |
| tt | 111 | 5.0, 3.5 / 5.0, 3.4 | 4.4, 4.3 / 4.4, 4.3 | 4.3, 4.1 / 4.4, 4.0 |
| ss_cold | 000 | 8.6, 5.0 / 8.2, 7.2 | 8.2, 4.7 / 7.8, 7.6 | 8.1, 4.6 / 7.7, 7.2 |
| ss_cold | 111 | 8.6, 4.9 / 8.2, 7.2 | 8.2, 4.7 / 7.8, 7.5 | 8.2, 4.6 / 7.7, 7.2 |
| ff_hot | 000 | 4.3, 4.8 / 4.3, 4.4 | 3.8, 4.8 / 4.0, 4.2 | 3.8, 4.6 / 4.0, 4.1 |
| ff_hot | 111 | 4.4, 4.7 / 4.3, 4.3 | 3.8, 4.8 / 4.0, 4.1 | 3.8, 4.6 / 4.0, 4.1 |
| ff_high_cold | 000 | 3.5, 4.9 / 3.6, 5.4 | 2.5, 3.8 / 2.5, 4.1 | 2.5, 3.6 / 2.5, 4.0 |
| ff_high_cold | 111 | 3.5, 4.5 / 3.6, 5.0 | 2.5, 3.7 / 2.5, 4.0 | 2.5, 3.6 / 2.5, 3.9 |
| ss_high_hot | 000 | 5.9, 2.6 / 5.7, 5.6 | 5.0, 8.1 / 5.3, 5.1 | 5.0, 4.9 / 5.2, 4.7 |
| ss_high_hot | 111 | 5.9, 3.9 / 5.7, 4.8 | 5.0, 8.1 / 5.3, 5.0 | 5.0, 4.9 / 5.2, 4.5 |
| ff_low_hot | 000 | 7.0, 6.5 / 7.4, 6.5 | 6.9, 5.7 / 7.2, 6.0 | 6.8, 5.7 / 7.2, 6.1 |
| ff_low_hot | 111 | 7.0, 6.1 / 7.4, 6.3 | 6.9, 5.3 / 7.2, 5.9 | 6.9, 5.4 / 7.2, 5.9 |
| ff_passives_high | 000 | 5.3, 5.6 / 5.0, 3.8 | 3.4, 9.3 / 3.6, 5.1 | 3.4, 7.1 / 3.6, 3.9 |
| ff_passives_high | 111 | 5.3, 5.5 / 5.0, 3.7 | 3.4, 9.8 / 3.6, 6.1 | 3.4, 7.8 / 3.6, 4.3 |
| ss_passives_low | 000 | 9.2, 2.2 / 8.9, 4.5 | 8.8, 4.8 / 8.5, 4.6 | 8.7, 4.4 / 8.4, 4.5 |
| ss_passives_low | 111 | 9.2, 4.4 / 8.9, 4.5 | 8.8, 5.0 / 8.6, 4.7 | 8.7, 4.8 / 8.4, 4.6 |

The later wake is given from the ramp run. In the other run it releases at the same time.

No start or wake chatters. Each of the 128 has one kick and one KICKB rise, and the top-up acts at
most once in the release hold, where it brings the current to 1.5 times the release threshold. The
latest release is 9.2 us after a ramp at ss_passives_low, and the slowest settling 9.8 us after the
release, in ngspice's view of the first wake on the fast process with high passives (6.1 us in the
TC view), so every start and wake is a clean one. The wakes at ss_high_hot, which took 10.3 to
10.8 us before, now settle 4.5 to 8.1 us after the release. The first wake after a power-up in
power-down releases within 0.2 us of a later wake.

At ss_cold in the TC view the hand-over comes 7.7 to 7.8 us after PD falls and VREF is inside 1 %
7.2 to 7.6 us later. At the hand-over VG sits 19 to 29 mV below its working level, because the
top-up has taken the current just past it there, swings back to 4 mV above it, and is within 1 mV
18 us after PD falls and within 0.1 mV 25 us after it (code 100, the first wake's deck outside the
project with VG saved). PC ends 8 us after KICKB, with VREF 4 to 5 mV high, and the filter's 2.6 us
time constant takes that down well before 30 us. What is left at 30 us is the loop's own tail, under
0.1 mV on VG, which VREF carries at 2.7 times. The waveforms are in build/waves/code_000.png and
code_111.png (ngspice's view) and code_000_tc.png and code_111_tc.png (TC view), with each start
and wake on its own time scale in the files ending in _events.png.
