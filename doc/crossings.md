# forvref at the crossings

The sign-off corners pair the slow process with the cold end at 1.5 V and the fast process with
the hot end at 1.98 V. The specification's ranges allow the other pairings too, so each block's
shortest bench was run once more at the crossings below, outside CI, with `make crossings`
(configuration extra/crossings.toml). Every figure here comes from the extracted error amplifier
and the extracted core (its R1 strings joined and its dummies dropped) with the other three blocks
as schematics, from one run of `make crossings` on 2026-12-26 at commit d3f3f43. The start and
wake waveforms come from `make waves` at the same commit.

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
power-down (first_wake bench, to 200 us) and after PD pulses of 40 ns and 1 us (short_pd bench, to about
160 us). The loop figures are over the same codes, with PC off and held on, and the smallest step is
that of the codes bench.

| crossing | VREF (mV) | wake error (mV) | first wake (mV) | short PD (mV) | phase margin, PC off / on (deg) | DC loop gain (dB) | crossover (kHz) | smallest step (mV) | power-down (nA) |
|---|---|---|---|---|---|---|---|---|---|
| ss_low_cold | 595.5 to 604.5 | 0.467 | 0.510 | 0.473 | 79.1 / 78.6 | 70.0 | 68 to 93 | 1.26 | 0.88 |
| ff_low_hot | 589.9 to 603.6 | 0.013 | 0.013 | 0.014 | 52.0 / 51.1 | 70.0 | 59 to 65 | 1.90 | 2.43 |
| ff_high_cold | 593.0 to 604.0 | 0.001 | 0.001 | 0.001 | 71.4 / 69.8 | 73.1 | 95 to 117 | 1.52 | 0.94 |
| ss_high_hot | 591.5 to 604.0 | 0.221 | 0.281 | 0.193 | 72.8 / 72.4 | 74.1 | 39 to 42 | 1.74 | 1.34 |
| ff_passives_high | 590.3 to 604.1 | 0.042 | 0.088 | 0.211 | 79.4 / 79.9 | 73.0 | 37 to 43 | 1.92 | 2.53 |
| ss_passives_low | 595.3 to 604.7 | 0.009 | 0.010 | 0.008 | 57.7 / 56.1 | 65.3 | 92 to 110 | 1.31 | 0.88 |

With the core still a schematic (`make crossings` at b603277) the same benches read:

| crossing | VREF (mV) | wake error (mV) | first wake (mV) | short PD (mV) | phase margin, PC off / on (deg) | DC loop gain (dB) | crossover (kHz) | smallest step (mV) | power-down (nA) |
|---|---|---|---|---|---|---|---|---|---|
| ss_low_cold | 595.5 to 604.5 | 0.457 | 0.499 | 0.451 | 80.2 / 79.5 | 70.8 | 83 to 93 | 1.26 | 0.86 |
| ff_low_hot | 590.0 to 603.6 | 0.008 | 0.007 | 0.008 | 52.5 / 51.7 | 70.5 | 62 to 65 | 1.90 | 2.42 |
| ff_high_cold | 593.1 to 604.1 | 0.001 | 0.001 | 0.001 | 71.7 / 70.6 | 73.7 | 108 to 115 | 1.52 | 0.93 |
| ss_high_hot | 591.4 to 603.9 | 0.201 | 0.245 | 0.185 | 73.0 / 72.7 | 73.7 | 38 to 41 | 1.75 | 1.32 |
| ff_passives_high | 590.3 to 604.1 | 0.050 | 0.097 | 0.201 | 81.0 / 80.4 | 73.6 | 41 to 43 | 1.92 | 2.52 |
| ss_passives_low | 595.2 to 604.6 | 0.008 | 0.009 | 0.006 | 57.9 / 56.8 | 65.6 | 109 to 114 | 1.31 | 0.87 |

The drawn core adds at most 0.020 mV to a wake error, 0.036 mV to a first wake's and 0.022 mV to
a short power-down's (all at the slow crossings; at ff_passives_high the wakes lose about
0.01 mV), moves VREF by 0.1 mV and a phase margin by 1.6 degrees at most, and lowers the smallest
crossover at ss_low_cold from 83 to 68 kHz, at code 100, where the margin is 83.6 degrees.

Every crossing starts, regulates, trims monotonically and meets the limits that the specification
sets at its own corners, and our own first-wake and short power-down rows. The two misses of the
earlier design are closed. On the fast process with high passives the wake error was 1.09 to 1.13
mV, with the loop crossing over at about 245 kHz, and the first_wake bench read 13.4 mV there
(the same benches on the circuit at 0ceb100). The nulling
nfet's body effect had taken the nulling resistor to several times 1/gm2 there. On the slow process
with low passives the margin was 44.7 degrees (`make crossings` at 7b5e0db). The second stage now
runs at 5 uA, the nulling resistor is scaled with it and has a pfet beside the nfet, and the Miller
capacitor is reset in power-down (Design failures, section Third design: the first wake). The lowest
margin is now on the fast process at 1.5 V and 85 C, at code 000.

The layout still costs margin. At the earlier design's fast crossing, code 100, the extracted
wiring capacitance took the margin from 54.1 to 46.5 degrees, and without the 244 fF on stage1 (the
first stage's output) it was 58.6 degrees (`make crossings` at f979db0). The 2.25 pF that Magic
puts between OUT and comp, beside the MIM units, cost 1.7 degrees on its own.

## Starts and wakes

The waves bench (extra/waves.toml) starts the part in two ways at every sign-off corner and
crossing, at codes 000 and 111. With first=0 it comes up from a 1 us supply ramp, and with first=1
it comes up in power-down and is first woken at 40 us. Both runs then go down at 60 us and wake
again at 100 us. The release is taken where KICKB rises, counted from the start of the ramp or from
the fall of PD. VREF has settled once it stays within 1 % of its value at the end of its window,
which for the first wake is 20 us after it and for the others 60 us. The figures come from
`make waves` at commit d3f3f43, with the EA and the core extracted (the core's R1 strings joined)
and the other blocks as schematics.

| corner | code | ramp start, release / settled (us) | first wake, release / settled (us) | later wake, release / settled (us) |
|---|---|---|---|---|
| tt | 000 | 5.7 / 4.5 | 5.2 / 8.0 | 5.2 / 4.8 |
| tt | 111 | 5.8 / 4.5 | 5.2 / 4.3 | 5.2 / 4.7 |
| ss_cold | 000 | 10.0 / 7.2 | 9.7 / 6.7 | 9.6 / 6.7 |
| ss_cold | 111 | 10.1 / 6.9 | 9.8 / 6.4 | 9.7 / 6.3 |
| ff_hot | 000 | 5.0 / 5.5 | 4.4 / 7.3 | 4.4 / 6.9 |
| ff_hot | 111 | 5.0 / 5.3 | 4.4 / 7.4 | 4.4 / 6.8 |
| ff_high_cold | 000 | 4.0 / 3.8 | 3.0 / 5.1 | 3.0 / 4.6 |
| ff_high_cold | 111 | 4.0 / 3.7 | 3.0 / 5.4 | 3.0 / 4.6 |
| ss_high_hot | 000 | 6.7 / 3.2 | 5.8 / 10.8 | 5.8 / 10.5 |
| ss_high_hot | 111 | 6.7 / 3.1 | 5.8 / 10.8 | 5.8 / 10.3 |
| ff_low_hot | 000 | 8.3 / 9.1 | 8.1 / 8.3 | 8.1 / 8.3 |
| ff_low_hot | 111 | 8.3 / 9.1 | 8.2 / 8.5 | 8.1 / 8.5 |
| ff_passives_high | 000 | 5.9 / 5.5 | 4.0 / 4.6 | 4.0 / 4.3 |
| ff_passives_high | 111 | 5.9 / 5.4 | 4.0 / 4.8 | 4.0 / 4.5 |
| ss_passives_low | 000 | 10.7 / 4.3 | 10.3 / 1.7 | 10.2 / 2.2 |
| ss_passives_low | 111 | 10.7 / 4.4 | 10.4 / 1.8 | 10.3 / 2.2 |

The later wake is given from the ramp run. In the other run it releases at the same time.

No start or wake chatters. Each of the 64 has one kick and one KICKB rise. The top-up acts once
during the release hold in both wakes at ff_high_cold and ff_passives_high and in the first wake at
tt, code 111. After a 1 us supply ramp VREF settles 3.1 to 9.1 us after the release, so every
ramp start is a clean one. The latest release is at ss_passives_low, 10.7 us after the ramp, and
at ss_cold it comes 10.0 to 10.1 us after it, 0.2 us later than with the schematic core.

The wakes at ss_high_hot are not clean. The later wake there settles 10.3 to 10.5 us after the
release and the first wake 10.8 us after it, past the 10 us of a clean start. With the schematic
core (`make waves` at b603277) the later wake took 9.9 us and the first wake 10.7 to 10.8 us, so
the first wake was already past it and the drawn core moved the later one over. Both are read
well within 0.6 mV at 30 us, and the item is listed in signoff/pending.

The first wake after a power-up in power-down releases within 0.12 us of a later wake. It settles
within 0.9 us of it, except at tt, code 000, where it takes 8.0 us against 4.8 us, and is 1.2 mV
above its final value at the end of its 20 us window. Its 30 us readings are the first_wake rows
above and in CI.

At ss_cold every start and wake creeps. VREF overshoots by about 20 mV after the release, comes
back into the 1 % band and then falls with the filter's time constant, from about 4 mV high 20 us
after a wake to within 0.5 mV about 30 us after it. The precharge leaves it that high when PC ends,
with VG already settled. At ff_low_hot VREF comes up from below and is still about 1 mV low 20 us
after a wake. There, and at ss_passives_low, the precharge window closes before KICKB rises or
within 1 us after it, and VREF is brought up by the filter alone after the release.

VG does not ring while PC is on. After KICKB rises it makes one damped swing and is steady about
5 us later. The ramp start at ff_passives_high differs from the wakes. The kick takes VG about
0.3 V below its final value before ARM clears, and VREF rises to about 1.19 V while PC is on (about
0.80 V at ff_high_cold), where in every wake it stays below 0.66 V. The waveforms are in
build/waves/code_000.png and code_111.png, with each start and wake on its own time scale in
code_000_events.png and code_111_events.png.
