# Box TC in 5 C steps

The tc bench of the sign-off runs in 15 C steps, which can miss the peak of a bowed curve by up to
7.5 C. `make tc-fine` (configuration extra/tc_fine.toml) runs the same bench in 5 C steps, 22
temperatures from -20 to 85 C, at the three sign-off corners and codes 000, 011, 100 and 111.
Each temperature is its own supply ramp, read at 50 and 60 us. The figures below come from one run
of `make tc-fine` at commit b603277, with the CAT unit of 1.86 um. The EA is its extracted
layout (Magic, capacitance only), and the core, start-up, power-down network and filter are
schematics. The run took 4 minutes on 8 cores. "As simulated" is ngspice's view, in which
res_xhigh_po has no TC. "With poly TC" puts the body's tc1 and tc2 of the kit's continuous
card back (the tc_box_resistor_tc row).

| corner | code | slope as simulated (ppm/C) | box as simulated (ppm/C) | slope with poly TC (ppm/C) | box with poly TC (ppm/C) |
|---|---|---|---|---|---|
| tt | 000 | -54.9 | 55.0 | -1.5 | 9.2 |
| tt | 011 | -32.7 | 34.6 | +21.9 | 22.0 |
| tt | 100 | -25.5 | 28.6 | +29.5 | 29.5 |
| tt | 111 | -4.5 | 13.4 | +51.6 | 51.6 |
| ss_cold | 000 | -63.8 | 63.8 | -5.7 | 11.2 |
| ss_cold | 011 | -42.1 | 42.4 | +17.1 | 17.7 |
| ss_cold | 100 | -35.0 | 35.9 | +24.5 | 24.5 |
| ss_cold | 111 | -14.3 | 19.0 | +46.2 | 46.2 |
| ff_hot | 000 | -52.1 | 52.3 | -2.2 | 10.1 |
| ff_hot | 011 | -29.6 | 32.1 | +21.6 | 21.9 |
| ff_hot | 100 | -22.4 | 26.3 | +29.2 | 29.2 |
| ff_hot | 111 | -1.2 | 11.6 | +51.6 | 51.6 |

The worst box TC is 63.8 ppm/C as simulated (ss_cold, code 000) and 51.6 ppm/C with the poly TC
(tt, code 111), both within the specification's 75 ppm/C. The sign-off configuration's tc bench in
15 C steps, run on the same tree (`signoff sim signoff/forvref.toml tc`), gave the same worst
figures to within 0.01 ppm/C, so the coarser grid loses nothing here. The simulated slope at code
100 sits at -22 to -35 ppm/C, near the -25 ppm/C it was centred on, and the end codes spread it by
the CAT's drift, which scales with U_T. Since the run at 0c7fa17 (schematic EA) the spread between
codes 000 and 111 at tt has grown from 42 to 50 ppm/C, in proportion to the trim step, which went
from 1.32 to 1.60 mV when the CAT unit was widened from 1.59 to 1.86 um. Code 100 moved by at most
1.8 ppm/C.
