# Box TC in 5 C steps

The tc bench of the sign-off runs in 15 C steps, which can miss the peak of a bowed curve by up to
7.5 C. `make tc-fine` (configuration extra/tc_fine.toml) runs the same bench in 5 C steps, 22
temperatures from -20 to 85 C, at the three sign-off corners and codes 000, 011, 100 and 111.
Each temperature is its own supply ramp, read at 50 and 60 us. The figures below are from the
schematic, from one run of `make tc-fine` on 2026-12-25 at commit 0c7fa17. "As simulated" is
ngspice's view, in which res_xhigh_po has no TC; "with poly TC" puts the body's tc1 and tc2 of the
kit's continuous card back (the tc_box_resistor_tc row).

| corner | code | slope as simulated (ppm/C) | box as simulated (ppm/C) | slope with poly TC (ppm/C) | box with poly TC (ppm/C) |
|---|---|---|---|---|---|
| tt | 000 | -49.6 | 49.9 | +4.9 | 10.6 |
| tt | 011 | -31.1 | 33.3 | +24.3 | 24.3 |
| tt | 100 | -25.1 | 28.3 | +30.6 | 30.6 |
| tt | 111 | -7.5 | 15.3 | +49.1 | 49.1 |
| ss_cold | 000 | -57.0 | 57.0 | +1.9 | 8.7 |
| ss_cold | 011 | -39.1 | 39.8 | +20.7 | 20.8 |
| ss_cold | 100 | -33.2 | 34.6 | +26.8 | 26.8 |
| ss_cold | 111 | -16.1 | 20.6 | +44.7 | 44.7 |
| ff_hot | 000 | -47.1 | 47.6 | +3.8 | 10.6 |
| ff_hot | 011 | -28.4 | 31.1 | +23.6 | 23.7 |
| ff_hot | 100 | -22.3 | 26.2 | +30.0 | 30.0 |
| ff_hot | 111 | -4.4 | 13.5 | +48.9 | 48.9 |

The worst box TC is 57.0 ppm/C as simulated (ss_cold, code 000) and 49.1 ppm/C with the poly TC
(tt, code 111), both within the specification's 75 ppm/C. The 15 C steps of the sign-off run gave
the same worst figures to within 0.02 ppm/C, so the coarser grid loses nothing here. The simulated
slope at code 100 sits at -22 to -33 ppm/C, as centred, and the end codes spread it by the CAT's
drift, which scales with U_T.
