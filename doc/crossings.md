# forvref at the crossings

The sign-off corners pair the slow process with the cold end at 1.5 V and the fast process with
the hot end at 1.98 V. The specification's ranges allow the other pairings too, so each block's
shortest bench was run once more at the crossings below, outside CI, with `make crossings`
(configuration extra/crossings.toml). Every figure here comes from the extracted error amplifier
with the other four blocks as schematics, from one run of `make crossings` on 2026-12-25 at commit
f979db0. The start and wake waveforms at the same conditions come from `make waves` at the same
commit.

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
| ss_low_cold | 596.1 to 603.5 | 0.382 | 69.4 | 71.0 | 72 to 75 | 1.05 | 0.86 |
| ff_low_hot | 591.0 to 602.5 | 0.002 | 60.5 | 70.3 | 59 to 60 | 1.61 | 2.40 |
| ff_high_cold | 594.0 to 603.2 | 0.003 | 74.0 | 73.7 | 126 to 132 | 1.30 | 0.91 |
| ss_high_hot | 592.5 to 602.9 | 0.231 | 90.0 | 73.7 | 41 to 42 | 1.45 | 1.30 |
| ff_passives_high | 591.3 to 603.0 | **1.124** | 46.5 | 72.9 | 241 to 248 | 1.64 | 2.49 |
| ss_passives_low | 595.8 to 603.5 | 0.004 | **44.9** | 66.1 | 99 to 101 | 1.08 | 0.86 |

Every crossing starts, regulates and trims monotonically. Two figures miss the limits that the
specification sets at its own corners. On the fast process with high passives the wake error is
1.08 to 1.12 mV against 0.6 mV at all three codes. There the loop crosses over at about 245 kHz,
about twice the highest elsewhere, and VREF still undershoots its final value 30 us after the
wake. On the slow process with low passives the phase margin is 44.9 to 45.0 degrees against 45.
Both misses are listed in signoff/pending.

The layout cost margin at these two crossings. On the schematic they read 0.65 mV and 54.1 degrees
(fast, high passives) and 45.7 degrees (slow, low passives). We took the extracted wiring
capacitance off one net of the EA at a time at the fast crossing, code 100, where the margin is
46.5 degrees. Without the 244 fF on stage1 (the first stage's output) it is 58.6 degrees, and
without any wiring capacitance 55.9 degrees. The 2.25 pF that Magic puts between OUT and comp,
beside the MIM units, costs 1.7 degrees on its own. See the layout notes in failures.md for what
was tried.

## Starts and wakes

At every crossing and sign-off corner, codes 000 and 111, the start-up kicks once after the supply
ramp and once after the wake, and KICKB rises once. The release comes 2.4 to 8.9 us after the ramp
or the wake. After a wake VREF is within 1 % of its final value 4.6 to 12.2 us after the release.
After a 1 us supply ramp it takes 9.1 to 36.4 us, the longest on the fast process with high
passives, which is slower than the 10 us of a clean start (see the open items in failures.md).

The first wake after a power-up in power-down is slower than later ones. The codes bench reads code
000 in that wake. At ss_high_hot its step to code 001 is 5.2 mV and at ff_passives_high 10.8 mV,
where the other steps there are 1.5 to 2.4 mV, so code 000 reads about 3.7 and 9 mV low. The
sign-off corners read 0.1 to 0.3 mV low. The smallest step there is taken between later codes and
is not affected.
