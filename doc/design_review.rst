Design review
=============

The plan was reviewed before any circuit existed, by working concrete cases through it at the
worst corner (rows 1 to 9). The first circuit then missed its untrimmed sigma and failed to start
under mismatch, so the start-up, the mismatch budget, the loop and the CI time were planned again
and reviewed a second time (rows 10 to 19). A third round looked at the landed circuit, whose first
wake after a power-up in power-down missed the wake row, and at the plan's extensions beyond the
specification, which are the layout of the whole macro, a block model, a noise budget and a
fuse-load mode (rows 20 to 27, from the plan's design review, third round). The table keeps each
fault that could be shown, how the design answers it and which test covers it. "Exists" says
whether that test runs in CI today. A row whose fix is not built says so and is open.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 26 20 8

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Exists
   * - 1
     - A start-up that lets go once VA passes 0.5 V leaves the core in its dead zone. At ss and
       -20 C a pnp unit carries only 9 pA at that VA, so VB - VA is tens of microvolts and the EA
       offset picks the sign. The wrong sign latches VREF near 0.24 V. No fixed VA threshold serves
       both -20 C (VA 0.77 V) and 85 C (VA 0.58 V).
     - serious
     - The start-up senses a copy of the mirror current taken from VG and lets go at 0.55 to 0.77
       of the working current over the corners and crossings. The first start-up did so too but
       failed under mismatch, which row 11 answers.
     - startup row (codes 000, 100, 111, ramps of 1 us and 100 us, every corner), wake row, trim
       bench (a wake at every code of 40 samples at tt and ss_cold)
     - yes
   * - 2
     - Plain Miller compensation at 2 + 2 uA puts the right-half-plane zero at 1.1 to 3.8 times the
       crossover, and the gates on VG add a pole, which left 25 to 44 degrees of phase margin.
     - serious
     - A nulling resistor that tracks 1/gm2. The loop bench breaks the loop at VG with a Tian probe
       and keeps every gate load on VG.
     - loop_phase_margin at codes 000, 100 and 111, every corner
     - yes
   * - 3
     - The precharge copy of the output current had no home and no budget. At 3 to 6 times MP_O it
       draws 10 to 21 uA, so left on it breaks the 24 uA supply limit.
     - serious
     - The copy sits in the core with its source switched by PC, so it draws nothing after the
       window or in power-down. Supply current is read after PC ends.
     - supply_current, wake_error, pd_current
     - yes
   * - 4
     - The CAT shift scales with U_T but the offset it cancels does not, so a die trimmed by n steps
       drifts by 0.35 n steps over temperature. A TC bench at the nominal code never sees this,
       and at a 5.5 mV untrimmed sigma the end codes add 63 ppm/C.
     - serious
     - The TC row is judged at codes 000, 011, 100 and 111, and the untrimmed sigma is held to
       3.5 to 4.5 mV.
     - tc_box at four codes, every corner
     - yes
   * - 5
     - A 2.0 mV trimmed sigma does not fit a 7 mV untrimmed sigma, because a 40-die set reaches
       0.31 to 0.36 of it at p99. A 0.42 x 1 um unit also has about 20% current error.
     - serious
     - Untrimmed sigma target 3.5 to 4.5 mV, unit area W_U L at least 1 um^2, unit error below 15%
       of a step.
     - trimmed_sigma, sigma_ratio, trim_monotonic
     - yes
   * - 6
     - The model is compared with a 40-die sigma that itself scatters by more than 20%, so even a
       perfect model misses the agreement goal on about a quarter of seed sets, and more if the step
       is derived again from the same dies.
     - serious
     - The step is a design constant set from the population sigma. The model prints the 5 to 95%
       band of a 40-die trimmed sigma beside its own figure. The step is now 0.586 of the model's
       10,000-die sigma (2.67 mV at tt), not of a 40-die set.
     - model_agreement goal and the model's band (model bench, model_sigma)
     - yes
   * - 7
     - A 220 kohm by 15 pF output filter has a 3.3 us time constant at tt and 4.1 us at ss_cold,
       over the 4 us that wake-up allows.
     - minor
     - (R3 + R_F)(C_F + 5 pF) at most 2.8 us at tt. On the schematic filter the deck of
       `make filter-tau` reads 2.72 us at tt as ngspice runs the kit and 2.71 us with the poly
       body's TC. At ss_cold it reads 3.36 us, and 3.77 us with the poly body's TC, under the 4 us.
     - wake_error; `make filter-tau` at ss_cold (deck benches/filter_tau.sp, configuration
       extra/filter_tau.toml)
     - wake_error yes, filter-tau no (a make target)
   * - 8
     - A trim pin at a mid level turns on a unit's switch and its park together, which ties an EA
       input to VSS and can restart the core into case 1.
     - minor
     - T2 to T0 are static CMOS inputs, and a code is changed only in power-down and read after the
       wake time.
     - trim and codes benches, which cycle PD for every code
     - yes
   * - 9
     - The noise stretch row sits near 75 uVrms before flicker noise, mostly from the EA.
     - minor
     - The EA input stage runs at 4 uA, which the supply current allows once the precharge copy is
       gated. The stretch row is still missed (row 23), at 112.8 to 140.5 uVrms over the corners on
       the extracted EA (`.ci/run` at e8ce726) against 80 uVrms.
     - noise (stretch)
     - yes
   * - 10
     - The kit's res_xhigh_po has no TC in ngspice, while its body's tc1 of about -2.5e-3/C adds
       about +50 ppm/C at VREF on silicon. The CAT drift at the end codes has the same sign, so a
       die trimmed to 111 can reach about 100 ppm/C on silicon while ngspice reads near 50.
     - serious
     - The linear TC as simulated is set near -25 ppm/C, the untrimmed sigma is capped at 3.5 mV
       for the step, and the resistor-corrected box TC is held to 75 ppm/C at the same codes and
       corners as the specification's row.
     - tc_box_resistor_tc (our own row on the tc bench), untrimmed_sigma_cap (our own row on the
       trim bench)
     - yes
   * - 11
     - The first start-up fails with mismatch. At ss_cold 12 of 40 samples woke near 140 mV, with
       VA at 0.3 V, VB 12 mV above it and the EA's output device on against the kick. On the ff
       process at 1.98 V and -20 C the kick and the EA relaxed against each other for the whole
       run, and at tt the kick chattered for 5 us after a 1 us ramp.
     - serious
     - Four rules. R1A is larger than R1B by a fraction epsilon, so the EA pushes toward the working
       point in the dead zone. KICKB holds the EA's output device off while the kick acts. A gated
       trickle keeps the comparator's reference alive at zero current. The release sits in a
       window of about 0.45 to 0.85 of the working current, with hysteresis and a latch that PD and
       a low VDD arm again.
     - slow_cold_within_9mv, our start_mismatch_ramp and start_mismatch_wake rows (40 samples at
       -20 C on ss at 1.5 V and ff at 1.98 V), startup and wake rows, the crossings run
     - yes
   * - 12
     - The untrimmed sigma came out at 8.25 mV because the plan never checked its target against
       the kit's mismatch coefficients. The lvt PMOS mirror alone gives 6.4 mV.
     - serious
     - A mismatch budget by term, each term with the devices it needs, and each term measured by
       simulation.
     - trimmed_sigma, sigma_ratio, untrimmed_sigma_cap, the table of terms in Mismatch of the
       untrimmed VREF (section Terms at tt)
     - yes
   * - 13
     - Two cheaper routes for the output copy do not exist at 1.5 V and -20 C. The standard pfet
       needs a VSG of 1.475 V at the area that matching needs, which leaves VG at 25 mV, and poly
       degeneration of the same gain drops 0.71 V on top of a 1.03 V lvt VSG.
     - serious
     - The mirror stays lvt, at gm/ID near 4 with about eight times the first cut's area. The lvt
       model stops at L = 20 um, so each unit is two devices in series.
     - startup and function rows at ss_cold, untrimmed_sigma_cap
     - yes
   * - 14
     - The larger gates put several pF on VG and 4 to 7 pF on VB. With a 2 uA second stage the
       output pole falls to about 320 kHz (160 kHz with the precharge copy on) and the VB pole below
       1 MHz, leaving 16 to 29 degrees at the first cut's crossover.
     - serious
     - The loop is designed again from the new capacitances with at least 3 uA in the second stage
       (5 uA since row 21), the precharge copy is sized for its own landing, and the margin is also
       shown with PC held on.
     - loop_phase_margin, our loop_pc_phase_margin row, wake_error
     - yes
   * - 15
     - With the release's lower bound 30% above the end of the dead zone (0.58 of the working
       current when cold) and its upper bound 15% below the working current, only about 6% is left
       at -20 C for tracking, mismatch and hysteresis.
     - serious
     - The lower bound is where the EA is biased and rule 1 holds, about 0.45 of the working
       current, which opens the window to about 0.45 to 0.85.
     - start_mismatch_ramp and start_mismatch_wake, the crossings run
     - yes
   * - 16
     - Moving the readings from 70 to 40 us saves at most 1.75 times, because most time steps sit
       in the first microseconds of each start, so CI would not reach 30 minutes on 8 cores, which
       is 120 minutes on 2.
     - serious
     - CI is held to 25 minutes on 8 cores, about 200 core-minutes. The README keeps a table of
       core-minutes per bench from the run's logs, the cuts follow it, and long sweeps are make
       targets whose results are kept in doc/.
     - the timed run of .ci/run and the README's table
     - yes
   * - 17
     - The budget took its coefficients from the older model cards (13.9 mV um, 3.47 %um), while
       ngspice runs the continuous set (10.9 mV um, 4.64 %um).
     - minor
     - The budget uses the continuous set.
     - the table of terms in Mismatch of the untrimmed VREF (section Terms at tt)
     - yes
   * - 18
     - The start-up latch was armed only by PD, but the function bench ramps VDD with PD low.
     - minor
     - A low VDD arms the latch as well.
     - startup row at ramps of 1 and 100 us
     - yes
   * - 19
     - The two kit cards give the poly body different tc1 values (-2.47e-3 and -1.47e-3 per C), so
       the corrected TC could be 20 ppm/C off.
     - minor
     - Both are quoted, and our row uses the continuous card's -2.47e-3 per C, the set that ngspice
       runs.
     - tc_box_resistor_tc
     - yes
   * - 20
     - The wake bench woke only a part that had been running. Powered up with PD high and woken at
       40 us, VREF read 30 us later was 0.79 mV low at ff_hot, 5.2 mV low on ss at 1.98 V and 85 C
       and 13.5 mV low on ff at 1.98 V and 85 C with high passives (code 000), because the
       precharge landed about 30 mV low.
     - serious
     - The Miller capacitor is reset in power-down and set during the release hold (row 21), and the
       second stage runs at 5 uA. The codes bench wakes every part once before its first code, as
       the trim procedure does.
     - our first_wake_error and short_pd_wake_error rows (codes 000, 100 and 111, PD pulses of 40 ns
       and 1 us) and the locked wake row at every corner, the crossings run
       (extra/crossings.toml), our start_mismatch_first_wake row
     - yes, the crossings run outside CI
   * - 21
     - Parking every node that differs picks the wrong state. At the end of a 40 us power-down the
       Miller plate comp was at 2.088 V after running and at 1.980 V after a power-up (ff, 1.98 V,
       85 C, high passives). Adding 5.7 pC at power-up cut the first wake's error there from 10.95
       to 1.38 mV, and removing it after running raised the later wake's error from 0.51 to 10.4 mV.
       The charge also depended on the PD length.
     - serious
     - In cells/forvref_ea.spice comp is tied to OUT in power-down (xcomp_pd), so every power-down
       ends with the capacitor empty whatever came before it. During the release hold comp is tied
       to the load's diode node (xcomp_hold_p and xcomp_hold_n), which sets the charge near its
       running value before the EA is let go. The second stage runs at 5 uA (drive W = 8.2 um, five
       sink units, nulling nfet W = 6.7 um with a pfet beside it for the 1.98 V corners, nulling
       poly L = 41 um), so the charge settles in time.
       The release still ends after the fixed hold and does not wait on the capacitor itself. The
       capacitor is set during the hold instead.
     - our first_wake_error and short_pd_wake_error rows (PD pulses of 40 ns and 1 us) and the
       locked wake row at every corner, the crossings run (extra/crossings.toml), our
       start_mismatch_first_wake row
     - yes, the crossings run outside CI
   * - 22
     - CI would pass 25 minutes once the layout splits each resistor into its segments (93 poly
       instances instead of 12). The first-wake deck then took 16 to 17 s instead of 6 and the
       function deck 5 to 6 s instead of 2 to 3, about 170 core-minutes in all. The fuse-load logic
       at transistor level would cost about 47 minutes a corner.
     - serious
     - Built for the core. R1A and R1B are drawn as eight interdigitated segments each, so Magic's
       netlist holds 22 poly instances. Every simulation takes the core from a copy in which
       scripts/join_resistors.py joins each series string into one instance of the summed length
       and keeps all of Magic's capacitance, and the README (section Layout) records the difference
       against Magic's own netlist. The fuse-load logic is not built, and its cost stays open with
       it.
     - the recorded time of .ci/run, the README's core-minutes table and the comparison with
       Magic's own netlist
     - yes
   * - 23
     - The noise plan cannot reach 80 uVrms. The unnamed terms add 51 uVrms, and the pnps' term is
       mostly flicker noise (64.9 of 68.7 uV) that falls only as I^-0.35, so halving it would take
       about 17 uA more against 5.7 uA left. More EA area puts 16 to 28 pF on VB and costs 10 to 20
       degrees at the slow crossing. The best case stays near 89 uVrms.
     - serious
     - None, because the row is out of reach within the specification's limits. The stretch row
       stays printed as missed, and no supply margin or VA and VB capacitance is spent on it. The
       breakdown by block and device group (datasheet, section Noise, CI at 057001a) confirms it:
       the core alone gives 87.4 uVrms at tt, and the EA's largest share is its bias diode
       (69 of 90 uVrms), which a filter on the bias line could remove without meeting the row.
     - noise (stretch) at every corner, and the breakdown by scripts/noise_breakdown.py
     - yes
   * - 24
     - An extra wake before the first code removes the only first wake simulated with mismatch,
       which was the trim bench's code 000.
     - minor
     - The codes bench, and with it the trim bench, wakes every part once before code 000. The start
       bench's 40 samples include a first wake from a power-up in power-down.
     - our start_mismatch_first_wake row (40 samples at -20 C on ss at 1.5 V and ff at 1.98 V)
     - yes
   * - 25
     - The block model's .noise would miss the poly resistors' 4kT/R (about 119 against
       126 uVrms), and a bench amplifier standing in for the EA would conflict with the check.
     - minor
     - Built. The model bench simulates the core closed by the real, extracted EA and the EA alone,
       and both benches' .noise carry each poly resistor's 4kT/R, added by the same netlist edit
       as the noise bench's. The model's noise is 0.980, 0.982 and 0.980 of the whole circuit's at
       tt, ss_cold and ff_hot (CI at 057001a). Closed.
     - our model_noise_agreement row at every corner, and the known-answer tests of the core's
       noise reading (tests/test_model_blocks.py)
     - yes
   * - 26
     - The fuse-load block had no time-out on FUSE_OK, so a bank that never answers would hold PD
       high for ever. Its STATUS output was not in the port table, and the reason given for having
       no Liberty view says there is no logic.
     - minor
     - Not built, because the project has no fuse-load logic yet. Open.
     - the logic's self-checking bench, once it is built
     - no
   * - 27
     - In the drawn EA the 3.5 fixed units of INP have their centroid at slot 5.86 against a centre
       of 7, so a gradient across the array gives an offset that the common centroid was meant to
       cancel.
     - minor
     - The claim held for the layout as first drawn. In the middle row of the CAT group in
       layout/forvref_ea.py, xinp_unit1, xinp_unit2 and xinp_unit3 sat in slots 6, 8 and 3 and the
       two devices of the half unit in slots 1 and 13, while slot 11, the mirror of slot 3, held a
       dummy. With each half-unit device counted as a quarter unit this gave 5.86. xinp_unit3 is now
       drawn as two fingers of half its width in slots 3 and 11, which puts the fixed units'
       centroid on slot 7. Closed.
     - the centroid tests of every matched group in both drawn blocks (tests/test_layout.py,
       tests/test_core_layout.py) and the trim rows on the redrawn EA
     - yes
