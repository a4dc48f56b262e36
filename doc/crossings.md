# forvref at the crossings

The sign-off corners pair the slow process with the cold end at 1.5 V and the fast process with
the hot end at 1.98 V. The specification's ranges allow the other pairings too, so each block's
shortest bench was run once more at the crossings below, outside CI, with `make crossings`
(configuration extra/crossings.toml). Every figure here is from the schematic, from one run of
`make crossings` on 2026-12-25 at commit 0c7fa17. The start and wake waveforms at the same
conditions come from `make waves` at the same commit.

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
The wake error is the largest from 30 to 200 us after PD falls, at the same codes. The loop figures
are over the same codes, and the smallest step is that of the codes bench.

| crossing | VREF (mV) | wake error (mV) | phase margin (deg) | DC loop gain (dB) | crossover (kHz) | smallest step (mV) | power-down (nA) |
|---|---|---|---|---|---|---|---|
| ss_low_cold | 596.2 to 603.5 | 0.307 | 71.0 | 70.6 | 68 to 76 | 1.03 | 0.82 |
| ff_low_hot | 591.0 to 602.5 | 0.002 | 61.6 | 69.7 | 55 to 61 | 1.61 | 2.35 |
| ff_high_cold | 594.0 to 603.2 | 0.000 | 76.4 | 73.5 | 124 to 133 | 1.29 | 0.87 |
| ss_high_hot | 592.6 to 602.8 | 0.197 | 91.0 | 73.8 | 43 to 46 | 1.43 | 1.24 |
| ff_passives_high | 591.3 to 603.0 | **0.651** | 54.1 | 73.3 | 250 to 255 | 1.64 | 2.43 |
| ss_passives_low | 596.0 to 603.6 | 0.003 | 45.7 | 65.6 | 93 to 106 | 1.07 | 0.82 |

Every crossing starts, regulates and trims monotonically. One row is missed: on the fast process
with high passives the wake error is 0.62 to 0.65 mV against 0.6 mV, at all three codes. There the
loop crosses over at 250 kHz, about twice the highest elsewhere (133 kHz), and VREF still undershoots its
final value by 0.65 mV 30 us after the wake. The miss is listed in signoff/pending. The lowest
margin, 45.7 degrees, is on the slow process with low passives.

## Starts and wakes

At every crossing and sign-off corner, codes 000 and 111, the start-up kicks once after the supply
ramp and once after the wake, and KICKB rises once. The release comes 2.4 to 8.9 us after the ramp
or the wake. After a wake VREF is within 1 % of its final value 3.2 to 11.6 us after the release.
After a 1 us supply ramp it takes 8.7 to 34.3 us, the longest on the fast process with high
passives, which is slower than the 10 us of a clean start (see the open items in failures.md).

The first wake after a power-up in power-down is slower than later ones. The codes bench reads code
000 in that wake, and at ss_high_hot it read 4.3 mV below the step that the other codes give it,
where the sign-off corners read 0.1 to 0.3 mV below. The smallest step there is taken between
later codes and is not affected.
