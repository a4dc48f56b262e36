# The trim bench's readings, checked die by die

The trim bench reads every code at its operating point. It first wakes the part at code 000 from a
power-up in power-down, reads VREF 30 to 35 us after PD falls as the tester does, and solves the
eight codes from that wake's end state (benches/trim_wake.sp and benches/trim_codes.sp). Each
operating point must show the start-up released, the amplifier's inputs within 5 mV, VDD at its
value and VREF within 20 mV of the woken reading, and code 000 must agree with that reading within
the wake row's 0.6 mV, or the sample fails. Before, each code was read 30 us after its own wake in a
nine-wake transient (benches/codes.sp), which took about five times as long.

`make trim-check` (extra/trim_check.toml) runs both on CI's 40 dies at tt and at ss_cold, whose dies
are trimmed at 1.8 V and 27 C on the slow process, and scripts/trim_check.py compares them. The
tables below are its output, from two runs on the circuit of commit bcb200d (tt first, then
ss_cold, because each `signoff sim` empties its folder).

| corner | dies | largest difference (mV) | mean difference (mV) | same code | code moved (die: woken, operating) |
|---|---|---|---|---|---|
| tt | 40 | 0.0020 | +0.0013 | 40 | none |
| ss_cold | 40 | 0.0200 | -0.0074 | 40 | none |

Every die keeps the same code, and no reading of the 640 moves by more than 0.02 mV. The woken
readings themselves carry the transient's tolerance (reltol 1e-4, about 60 uV at VREF) and what
is left of the wake 30 us after PD falls.

Plain Newton from a few nodesets was tried first and landed in the zero-current state at some codes
of most dies. Nodesets on every node of the woken end state did the same until the trim pins and
the gates of the CAT's units were left out of them: those nets change with the code, and holding
them at code 000's values sent Newton into the zero state. With them left out, all 80 dies reached
the running state at every code.
