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

The waves bench (extra/waves.toml) starts the part in two ways at every sign-off corner and
crossing, at codes 000 and 111. With first=0 it comes up from a 1 us supply ramp, and with first=1
it comes up in power-down and is first woken at 40 us. Both runs then go down at 60 us and wake
again at 100 us. The release is taken where KICKB rises, counted from the start of the ramp or from
the fall of PD. VREF has settled once it stays within 1 % of its value at the end of the run, 60 us
after the later wake. The figures come from `make waves` at commit a6957e7, whose cells and EA
layout are those of ba9f475, with the uncommitted change to the waves deck that adds the first
wake. The EA is extracted and the other blocks are schematics.

| corner | code | ramp start, release / settled (us) | first wake, release / settled (us) | later wake, release / settled (us) |
|---|---|---|---|---|
| tt | 000 | 5.7 / 4.3 | 5.0 / 7.1 | 5.0 / 7.1 |
| tt | 111 | 5.7 / 4.2 | 5.0 / 7.1 | 5.0 / 7.2 |
| ss_cold | 000 | 9.8 / 9.6 | 9.5 / 9.4 | 9.4 / 9.2 |
| ss_cold | 111 | 9.9 / 9.3 | 9.5 / 9.1 | 9.4 / 8.8 |
| ff_hot | 000 | 4.9 / 4.7 | 4.3 / 3.0 | 4.3 / 2.9 |
| ff_hot | 111 | 4.9 / 4.5 | 4.3 / 2.8 | 4.3 / 2.8 |
| ff_high_cold | 000 | 4.0 / 3.8 | 2.9 / 4.7 | 2.9 / 4.6 |
| ff_high_cold | 111 | 4.0 / 3.6 | 2.9 / 4.8 | 2.9 / 4.6 |
| ss_high_hot | 000 | 6.7 / 3.2 | 5.6 / 5.4 | 5.6 / 5.4 |
| ss_high_hot | 111 | 6.7 / 3.0 | 5.6 / 5.5 | 5.6 / 5.3 |
| ff_low_hot | 000 | 8.1 / 8.7 | 7.9 / 8.4 | 7.9 / 8.5 |
| ff_low_hot | 111 | 8.1 / 8.8 | 7.9 / 8.6 | 7.9 / 8.6 |
| ff_passives_high | 000 | 5.9 / 4.7 | 3.9 / 7.9 | 3.9 / 8.1 |
| ff_passives_high | 111 | 5.9 / 4.6 | 3.9 / 5.4 | 3.9 / 5.7 |
| ss_passives_low | 000 | 10.4 / 4.1 | 10.0 / 1.7 | 9.9 / 2.1 |
| ss_passives_low | 111 | 10.5 / 4.2 | 10.1 / 1.6 | 10.0 / 2.1 |

The later wake is given from the ramp run. In the other run it releases at the same time and
settles within 0.1 us of it.

No start or wake chatters. Each has one kick and one KICKB rise. The top-up acts once during the
release hold, for 0.1 to 0.6 us, in both wakes at ff_high_cold and ff_passives_high, in the first
wake at tt (and at ss_high_hot, code 111), and in the ramp start at ff_low_hot just before KICKB
rises. After a 1 us supply ramp VREF settles 3.0 to 9.6 us after the release. The longest is at
ss_cold, code 000, released 9.8 us after the ramp. No start here takes more than the 10 us of a
clean start, but ss_cold keeps only 0.4 us of margin.

The first wake after a power-up in power-down now behaves like a later wake. It releases within
about 0.1 us of it and settles within 0.5 us, and 20 us after the wake VREF is within 0.4 mV of
the later wake's value at the same time. The bench powers down again 20 us after the first wake,
so it does not reach the 30 us at which the codes bench reads, and the codes bench was not rerun
for this.

At ss_cold every start and wake creeps. VREF overshoots by 17 to 21 mV after the release, comes
back into the 1 % band and then falls slowly. It is still 3.9 to 4.4 mV high 20 us after a wake
and comes within 0.5 mV of its final value only about 30 us after it. At ff_low_hot VREF comes up
from below and is still 0.9 to 1.0 mV low at 20 us. There, and at ss_passives_low, the precharge
window closes before KICKB rises or within 1 us after it, and VREF is brought up by the filter
alone after the release.

VG does not ring while PC is on. During the release hold it lifts by 120 to 140 mV in the wakes
at ff_high_cold and ff_passives_high, where the top-up pulls it back. After KICKB rises it makes
one damped swing and is steady about 5 us later. The largest swing is in the ramp start at
ff_passives_high, from 0.89 V at the release to 1.16 V at 7.3 us against a final 1.09 V. That
start also differs from the wakes in another way. The kick takes VG about 0.3 V below its final
value before ARM clears, and VREF rises to 1.19 V at 5.3 us while PC is on (0.80 V at
ff_high_cold), while in every wake it stays below 0.66 V. The waveforms are in
build/waves/code_000.png and code_111.png, with each start and wake on its own time scale in
code_000_events.png and code_111_events.png.
