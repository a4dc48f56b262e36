# forvref at the crossings

The sign-off corners pair the slow process with the cold end at 1.5 V and the fast process with
the hot end at 1.98 V. The specification's ranges allow the other pairings too, so each block's
shortest bench was run once more at the crossings below, outside CI, with `make crossings`
(configuration extra/crossings.toml). Every figure here comes from the extracted error amplifier
with the other four blocks as schematics, from one run of `make crossings` on 2026-12-25 at commit
7b5e0db, with the CAT unit of 1.86 um. The start and wake waveforms come from `make waves` at commit
c517249, with the same unit.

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
| ss_low_cold | 595.2 to 604.3 | 0.382 | 69.2 | 70.6 | 69 to 74 | 1.26 | 0.86 |
| ff_low_hot | 589.9 to 603.5 | 0.002 | 60.4 | 70.4 | 59 to 61 | 1.90 | 2.40 |
| ff_high_cold | 593.1 to 604.0 | 0.003 | 73.7 | 73.7 | 125 to 133 | 1.52 | 0.92 |
| ss_high_hot | 591.4 to 603.9 | 0.239 | 90.2 | 73.8 | 43 to 46 | 1.74 | 1.30 |
| ff_passives_high | 590.2 to 604.1 | **1.130** | 46.4 | 73.1 | 244 to 247 | 1.93 | 2.50 |
| ss_passives_low | 595.0 to 604.3 | 0.005 | **44.7** | 65.6 | 90 to 102 | 1.31 | 0.86 |

Every crossing starts, regulates and trims monotonically. Two figures miss the limits that the
specification sets at its own corners. On the fast process with high passives the wake error is
1.09 to 1.13 mV against 0.6 mV at all three codes. There the loop crosses over at about 245 kHz,
about twice the highest elsewhere, and VREF still undershoots its final value 30 us after the
wake. On the slow process with low passives the phase margin is 44.7 degrees at code 000, 44.8 at
code 111 and 47.5 at code 100, against 45. Both misses are listed in signoff/pending. With the
first CAT unit of 1.59 um (`make crossings` at f979db0) they read 1.08 to 1.12 mV and 44.9 to 45.0
degrees.

The layout cost margin at these two crossings (figures from `make crossings` at f979db0). On the schematic they read 0.65 mV and 54.1 degrees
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
000 in that wake. At ss_high_hot its step to code 001 is 5.5 mV and at ff_passives_high 11.2 mV,
where the other steps there are 1.7 to 2.7 mV, so code 000 reads about 3.7 and 9 mV low. The
sign-off corners read 0.1 to 0.3 mV low. The smallest step there is taken between later codes and
is not affected.
