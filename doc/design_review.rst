Design review
=============

The plan was reviewed before design work by reviewers who had only the
requirements and the plan. Each finding below is a fault shown by a worked case.
The second table holds the cases of a later review of the same plan, each
checked here by the shortest run that would show it, or marked as belonging to
a part not built yet.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - At ff the filter poles rise to 39 MHz and the reference spur reaches
       -35.4 dBc at fu = 3 MHz. No pole can be claimed at the control node,
       where the diode's pole lies above 1 GHz.
     - serious
     - Both filter poles near 21 MHz at tt, fu near 2.7 MHz, gain trim
       within 15%.
     - reference_spur from the transistor twins of the loop bench in
       signoff/onadcclock.toml at tt, ss and ff. The filter poles are
       computed from the netlist values (Coarse trim, band choice and
       integral DAC, section Integral DAC); no AC run of the filter exists
       yet, and the model bench will make one.
   * - R2
     - An integral step of 125 kHz a cycle puts the integral zero above the
       crossover. Phase margin falls to 10 to 19 degrees and the loop
       limit-cycles near 8 MHz.
     - serious
     - Two gears, 1/32 LSB a cycle while acquiring and 1/256 LSB in lock
       (47.6 kHz a cycle at tt). The lock gear starts at the next turning
       point of the acquiring limit cycle, from the middle of the swing that
       ends there.
     - The RTL unit test (both step sizes, exact counts, the entry to the
       lock gear). The loop bench's lock window in the lock gear. Bandwidth and phase
       margin for every N are model rows, not built yet.
   * - R3
     - A binary DAC is not monotonic with 15 mV of threshold mismatch on
       every device, so its mid-code step can turn negative.
     - serious
     - Unary DAC of 127 separate unit devices, each with its own switch,
       thermometer coded, since segmented into 91 coarse and 32 fine unary
       sink units (E3). Proportional trim from repeated units.
     - dac_min_step over 30 seeds (mismatch bench) and dac_nominal_step
       without mismatch (dac bench).
   * - R4
     - The integral lock point sits where the sampler's aperture meets the
       latch's set edge, 20 to 45 ps from the mid-period point at odd M.
     - serious
     - fb and mid retimed by identical flops on one ring edge. The sampler is
       clocked through a replica of the detector's set path.
     - systematic_phase_error at N = 30 (odd M) from the loop bench in
       signoff/onadcclock.toml at tt, ss and ff, and decision_point from the
       detector bench at the same corners. The divider bench prints the
       mid-to-fb interval for every M, held by divider_count.
   * - R5
     - A binary band search on the count's sign can end on a band whose DAC
       range stops short of the target.
     - serious
     - Check the candidate and its neighbour with the DAC near both ends.
       The osc bench drives the control from the DAC at codes 0 and full
       scale.
     - range and band_overlap with the DAC as control (osc bench). The band
       search (rtl/band_search.sv) keeps the band whose middle code lies
       nearest the target (C3), tested against counted tables with targets
       just below and just above a band boundary and a tie
       (tests/rtl/test_band_search.sv). The logic bench's case is not built
       yet.
   * - R6
     - The restart rule cannot tell pull-in from a wrong multiple, and a
       start that never locks was not counted.
     - serious
     - Restart only on a count miss of more than W/8 or after 8192 cycles.
       A cold start fails unless locked at N times the reference.
     - The lock detector's restart rule (rtl/lock_detector.sv), tested with
       windows of W + 32 and W + 33 and the timeout after exactly 32
       windows (tests/rtl/test_lock_detector.sv). cold_start_failures
       (model) and the logic bench cases are not built yet.
   * - R7
     - A negative systematic error can cancel mismatch, and a lost mismatch
       seed shrinks the 3 sigma figure.
     - serious
     - Systematic error as a magnitude, mismatch as its own 3 sigma, summed
       in the goal. A seed with no decision point fails.
     - Unit tests of the measurement code (signs, duty polarity, both orders
       of a worst, NaN and missing edges) in tests/test_measure.py and
       tests/test_loop_figures.py, and the mismatch bench, which fails when a
       seed has no decision point (tests/test_mismatch.py).
   * - R8
     - With cfactor 0.8 at ff the lowest band lands near 4.1 to 4.3 GHz.
     - serious
     - The tt range is set from ring runs at ss and ff with cfactor applied.
     - range_low at ff and range_high at ss (osc bench).
   * - R9
     - The whole transistor loop takes 20 to 150 minutes a corner.
     - serious
     - Split form in CI. The whole loop is a make target with its cost
       recorded.
     - The loop bench in signoff/onadcclock.toml at tt, ss and ff, which is
       the split form (a settling run with a behavioural ring, then transistor
       twins). make loop-full has a test of its deck
       (tests/test_loop_full.py) but has not been run, so its cost is not
       recorded; it is listed as pending (loop_full).

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 10 28 26

   * - Id
     - Failing case
     - Outcome
     - Fix or rule
     - Covered by
   * - C1
     - A band step in lock leaves the DAC at its rail, so the output jumps by
       a band spacing, and the proportional path holds it with a phase offset
       of over 1 ns for most of a millisecond while lock stays asserted.
     - fixed, rule changed by K2
     - The case holds. Band steps at tt are 1.9 to 5.2% of the frequency,
       and 240 to 330 MHz near 7.5 GHz (osc bench), at or past the proportional
       path's reach. With each band step the DAC code moves by the measured
       band spacing. Lock was first to be cleared at every step; K2 keeps
       it, and a one-sided share raises the integrator's step instead (H4).
     - rtl/band_step.sv, tested for the rail's length, the code and band
       order and the trim step at band 0 and 31 (tests/rtl/test_band_step.sv),
       and a band step in lock that keeps lock in the behavioural closed test
       (tests/rtl/test_pll_control.sv).
   * - C2
     - The three corners cancel the bias current's spread, so the range can
       fail at slow and cold with R +20% and at fast and hot with R -20%.
     - still open
     - The case holds. With the real bias and DAC, the osc bench gives
       1.76 to 6.18 GHz at slow and cold (SS, -40 C, 0.665 V, passives
       +20%) and 5.87 to 14.27 GHz at fast and hot (FF, 125 C, 0.665 V,
       passives -20%), against 3.19 to 9.65 GHz at tt. The bias unit current
       runs from 6.7 to 14.8 uA over the two. A coarse trim of the standing
       current, set by the band search, is the planned fix.
     - The osc bench run at both crossings outside CI (recorded in the
       datasheet). Listed in signoff/pending.
   * - C3
     - A band search that tests the DAC near both ends leaves a gap between
       neighbouring bands, so a target there is rejected by both.
     - fixed
     - Keep the band whose mid-code frequency is nearest N times the
       reference, and report failure only when the target lies outside the
       whole range by more than the count error.
     - rtl/band_search.sv, tested against counted tables with known answers,
       targets beyond the range above and below (failed), and a setting that
       misses the trim rule's margins but holds the target (kept)
       (tests/rtl/test_band_search.sv). The loop and model benches choose
       their band the same way.
   * - C4
     - The transistor divider and its retiming are held to no row at any N
       but 30, while the ring period changes with N.
     - fixed
     - The case held: retiming once on the rising ring edge left 13.5 ps of
       setup at M = 14 at tt. The divider catches its data on the falling
       ring edge and retimes fb and mid on the rising one. The margins then
       reported came from a bench that clocked both from one phase (D6).
       With the ring's lag, the catch and retime flops are clocked through
       eight more gates, and the worst margin over 4 to 11.5 GHz is 30.6 ps.
     - The divider bench clocks the prescaler from phase1 and the divider
       from phase2 two thirds of a period later, and runs all eight M at
       their own frequency and at 11.5 GHz at every corner, held by the rows
       divider_count and retime_margin of signoff/onadcclock.toml.

Review of the first closed loop
-------------------------------

The first closed loop was read block by block, with short runs on a copy. Each
row gives the failing case as found, the fix built, and the test or run that
now covers it.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - D1
     - 40 seeds of 15 mV mismatch on the bias alone gave 0.99 to 17.9 uA
       (sigma 35%), and one seed never started. Only 10 of 40 seeds put the
       ring current inside the window that the tt range allows.
     - serious
     - Bias of repeated unit devices with a multiplier ratio of 144, 251 mV across the resistor at tt (170 mV or more at every corner and crossing), an amplifier that holds the feed and core drains equal, and a start-up that released at 40 of 40 seeds at tt, ss, ff and four crossings with 1 ns and 1 us ramps. Current sigma 13.3% at tt (17 to 21% at the cold corners). These bias figures are from hand runs first recorded in commit ebe7e4c (2026-12-23). The bias has not changed since commit dbcb237, but the runs' driver and commands were not kept. Standing chain of unit devices, 200 nm long.
     - mismatch_bias_start and mismatch_range (mismatch bench, tt, 30 seeds).
   * - D2
     - The constant-gm current is 7.0 uA at slow-cold and 16.0 uA at
       fast-hot, so the ring covers 1.76 to 6.18 GHz and 5.87 to 14.27 GHz.
     - serious
     - 3-bit coarse trim of the standing current (ratio 3.33, steps of 15 to 22%), chosen from the lowest setting upward (doc/trim.md).
     - range_low, range_high and band_overlap at tt, ss and ff with the chosen setting, and own rows for slow-cold, ss with passives -20%, fast-hot and ff with passives +20% (osc bench).
   * - D3
     - Off band plates floated 0.31 V above VDD and the frequency crept by
       0.7 LSB after 7 ns at ff. The start drift came from the DAC's
       unit-gate node, preset wrong by the benches.
     - serious
     - NMOS band switches to vss (RC 2.4 ps at tt against a 22 ps stage delay), off plates held through a resistor to the band line. Every ring run starts from an operating point with only the ring, the plates and the loads' flop nodes held.
     - ring_drift: top band drift from 20 to 40 ns under 0.1 LSB (osc bench).
   * - D4
     - Supply pushing of 5.8 MHz/mV at band 24, so 1.5 mV of 250 MHz
       ripple reaches -35 dBc.
     - serious
     - Standing units 200 nm long, bias drain equaliser (bias sensitivity 0.2 %/V at tt). The chain itself still moves 0.06 %/mV at tt, so pushing is not cut enough.
     - supply_spur (osc bench, every corner), listed in signoff/pending where missed.
   * - D5
     - A DAC step of 7.36 MHz into an unfiltered control node gives about
       1.1 ps rms of delta-sigma wander and tones near -34.6 dBc.
     - serious
     - DAC units into the filter's middle node, standing current on ctrl. The top-band step stays at 10.60 to 14.12 MHz (osc bench, CI run of commit a7e1cb3), and the worked estimate in Coarse trim, band choice and integral DAC gives 0.58 to 0.95 ps for a second-order modulator at that run's largest step. Open.
     - dac_top_step (osc bench) and dac_sideband (loop bench), listed in signoff/pending.
   * - D6
     - The divider bench clocked the prescaler and the divider from one
       phase. With the ring's lag the catch setup is 25.4 ps at ss and
       7.5 GHz (41.6 ps reported) and 7 ps at 9.4 GHz.
     - serious
     - The divider bench clocks the prescaler from phase1 and the divider from phase2, two thirds of a period later, and sweeps every M to 11.5 GHz. The catch and retime flops now take phase2 through eight more gates.
     - divider_count and retime_margin at every corner over the sweep (30.6 ps worst).
   * - D7
     - The systematic phase error was read where the acquiring gear froze,
       and the decision-point table came from decks outside the repository.
     - serious
     - A detector bench finds the decision point by bisection. The loop bench takes the lock point over whole limit cycles of the acquiring gear or a balanced lock window, and compares it with the decision point.
     - decision_point (detector bench), lock_point_agreement and systematic_phase_error (loop bench in signoff/onadcclock.toml at tt, ss and ff).
   * - D8
     - The transistor run passed on the sign of its correction alone;
       corrections of 6.5 to 24 MHz against an expected 12.7 MHz.
     - serious
     - Two transistor twins from one state, nudged and plain, run side by side; the correction is their difference against the filter model's expectation, duty at start is bounded, and early must flip.
     - transistor_start_duty, transistor_duty_step, transistor_correction, transistor_decision_flips and lock (loop bench in signoff/onadcclock.toml at tt, ss and ff).
   * - D9
     - The early share was tested only before the gear change, so a lock
       window at 0.70 passed.
     - serious
     - Lock needs an early share of 25 to 75% in the qualifying window and in the lock window.
     - lock and lock_typical (loop bench in signoff/onadcclock.toml at tt, ss and ff); unit tests in tests/test_loop_figures.py.
   * - D10
     - The settling run was repeated at smaller maximum steps after
       "Timestep too small", which cost CI time and hid nothing.
     - minor
     - cshunt of 0.01 fF in the settling run and a maximum step of 3.5 ps. 3.5 and 3.0 ps agreed within 0.15 ps over 240 cycles. The ff settling run still stopped at 74 ns once with cshunt, so a run that stops is repeated once at 3.0 ps, and the bench prints the step that finished (settling_step_ps).
     - The comparison recorded in doc/failures.md, and CI time.
   * - D11
     - CI took 70 minutes wall and 308 CPU minutes on 8 cores, over 150
       minutes on 2 cores.
     - serious
     - Ring runs from a consistent operating point, fewer and shorter ring runs (each stops at the last edge it measures, none repeated for its guess), one osc case a worker, divider runs counted in ring cycles, the DAC bench's code lines ramped over four sweep points so that each code converges without gmin stepping, each deck's analysis run once (ngspice had repeated it after a control block in decks with .meas lines), and, for a time, the loop bench kept out of CI; it is back in CI, its runs merging the units they hold alike, at 26 to 38 CPU minutes a corner (E1). CI prints its wall and CPU time.
     - .ci/run's closing lines: 15.7 minutes wall and 98.7 CPU minutes on 8 cores in the clean-clone CI run of commit a7e1cb3.
   * - D12
     - Stale figures in the README and datasheet, tables from decks outside
       the repository, a broken make loop-full, and measurement tests that
       let a swapped duty polarity and a NaN edge through.
     - minor
     - Figures quoted from the named CI run, tables from benches in the repository, make loop-full mended with a test, measurement tests extended (duty polarity, NaN and missing edges, worst picks in both orders, setup and hold extraction, current signs).
     - tests/test_measure.py, tests/test_loop_figures.py, tests/test_loop_full.py, tests/test_divider_bench.py; this table.

Review of the robustness change
-------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 10 28 26

   * - Id
     - Failing case
     - Outcome
     - Fix or rule
     - Covered by
   * - A1
     - An early-share rule for loss of lock would drop lock after 30 to 45%
       of ordinary acquisitions, and after a 21 kHz reference step.
     - rule
     - Loss of lock from the count alone. A one-sided share over two
       windows returns the integrator to the fast gear without clearing
       lock.
     - The lock detector clears lock on the count alone
       (rtl/lock_detector.sv): one off window keeps lock, two clear it, and
       windows of W + 2 keep it (tests/rtl/test_lock_detector.sv). The
       logic bench cases (ordinary acquisition at every N, a small
       reference step in lock) are not built yet.
   * - A2
     - The DAC's units lose headroom on the middle node at ss: the drop
       across Rsecond and a raised trim leave 0.22 V against a Vdsat near
       0.285 V.
     - fixed
     - Rsecond halved to 750 ohm with Csecond at 6.1 pF, two-fin 200 nm units. Headroom at full code and setting 7 is 34 mV at ss and 156 mV at slow-cold.
     - dac_headroom and dac_headroom_slow_cold (osc bench, ss), dac_unit_headroom (dac bench).
   * - A3
     - An untrimmed DAC spans 0.65 times nominal at slow-cold, so bands
       leave gaps near 7.5 GHz.
     - fixed
     - The units are biased from the trimmed standing current, so full scale is 25.2% of the standing current at every setting and corner.
     - band_overlap at every corner and crossing with the chosen setting (osc bench).
   * - A4
     - One trim setting cannot hold 4.0 to 7.5 GHz through a temperature
       sweep from -40 to 125 C.
     - rule
     - The coarse trim steps in lock when band 0 or 31 holds a rail, with
       the same sequence as a band step (doc/trim.md).
     - rtl/band_step.sv steps the trim at band 0 or 31 (tests/rtl/test_band_step.sv),
       and a drift in lock at band 31 steps the trim and keeps lock in the
       behavioural closed test (tests/rtl/test_pll_control.sv). With today's
       3-bit trim a step is larger than the DAC's span (G3). The logic
       bench's ramps are not built yet.
   * - A5
     - A band step in lock is a phase hit of 0.3 to 0.6 ns, because the
       band acts at once and the code through Csecond.
     - rule
     - The code change is written first and the band one filter time
       constant later, both on fb edges.
     - rtl/band_step.sv writes the code FILTER_CYCLES = 2 fb edges (8 ns)
       before the band. In the behavioural closed test, whose ring takes the
       code through an 8 ns pole, the peak phase hit was 104 ps for a band
       step at N = 16 and 358 ps for a 12.5% trim step at N = 30
       (tests/rtl/test_pll_control.sv, `make rtl-test`). The logic bench's
       band-step case on the model is not built yet.

Review of the corners work
--------------------------

The corners work (unit bias, 3-bit coarse trim, crossings as rows, NMOS band
switches, DAC units on the filter's middle node, detector, mismatch and divider
benches) was read as netlists, with short runs on a copy, and every figure in
the documents was compared with the CI run. Where a fix is not built yet, its
rows stay in signoff/pending.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - E1
     - The loop bench took 70 to 85 CPU minutes and 61 to 74 minutes wall a
       corner and was moved out of CI, so lock, lock_typical,
       loop_divide_ratio, systematic_phase_error, reference_spur and power,
       all met in CI before, stood only in signoff/pending. The settling deck
       spends 89% of its CPU in device evaluation at its 3.5 ps maximum step,
       and the DAC is 372 of its 665 transistors.
     - serious
     - The loop bench is back in signoff/onadcclock.toml at tt, ss and ff,
       with every check kept. Its start is mended (the DAC's units below the
       preset on from time 0, the detector's and sampler's latches at a rail
       for the operating point). Each set of units that a run holds alike
       (the DAC's units beyond 8 of the preset, the bias's and the trim's
       parallel units) is merged into one device of their summed fins,
       which is exact and cut the settling run's CPU 3.4 times. The
       settling run qualifies lock by the lock detector's criteria over two
       windows of whole limit cycles in the acquiring gear, then asks for
       the lock gear and holds the 20 ps spread from its second stage on,
       because the acquiring limit cycle spans 33 to 38 ps (Integrator,
       Acquiring limit cycle). The transistor twins fork in lock from a
       calibration run that runs beside the settling run. The settling run
       keeps a 3 ps maximum step (4 and 5 ps stopped at ff).
     - The six loop rows at tt, ss and ff from the loop bench in
       signoff/onadcclock.toml, all met in the clean-clone CI run of commit
       4649eba (36.0 minutes wall, 160.1 CPU minutes) and again, with the
       segmented DAC, in that of commit aad06b2, which took 42.2 minutes
       wall and 257.2 CPU minutes, over CI's 40 and 200; the bench took 42
       to 45 CPU and 38 to 39 wall minutes a corner there, over the fix's 35
       and 20 (signoff/pending, loop_cost and ci_budget). The merged deck
       against the full one and 3 against 3.5 and 4 ps are compared in
       Design failures (loop).
   * - E2
     - The lock gear's 1/256 LSB a cycle (47.6 kHz at tt) was chosen so that
       a 100-cycle bench window settles. At 1 ps of sampler jitter it puts
       the integral zero near 11 MHz, above the 2.9 MHz crossover, which
       leaves a phase margin below 30 degrees.
     - serious
     - The lock step is set from the loop's analysis, with the integral zero
       at a quarter of the crossover or lower at every corner, and its
       arithmetic written in Integrator, section Lock step.
     - The RTL test of the lock step. bandwidth and phase_margin for every N
       are model rows, and the model is not built yet.
   * - E3
     - At tt, band 31 and a 12.2 MHz step, a code fraction of 0.02 to 0.06
       makes the first-order modulator step once every 17 to 50 cycles: a
       tone at 5 to 15 MHz near -27 dBc after the filter, and 1.4 to 1.9 ps
       rms in 1 to 125 MHz.
     - serious
     - A segmented DAC of 91 coarse and 32 fine sink units, a fine unit a
       sixteenth of a coarse one, in the same 372 transistors. The fine
       segment carries the delta-sigma and covers two coarse units, and the
       integrator moves the coarse code only at the fine range's ends, so
       the modulator toggles one fine step, 0.41 to 0.82 MHz at band 31 over
       the corners and crossings (CI run of commit aad06b2).
     - dac_top_step (osc bench, every corner and crossing), which reads the
       fine segment's step and is held to 1 MHz, dac_sideband (loop bench),
       and the RTL test of the transfers (a balance held at a transfer point
       moves the coarse code once).
   * - E4
     - At ff, -40 C and setting 3 a DAC unit carries 221 nA at a gm/Id of
       31.8 per volt, so 15 mV of offset moves its current to 1.57 or 0.60
       times. dac_min_step reads 0.0515 LSB at ff (seed 30), and the largest
       step, which no row holds, reaches about 3 LSB.
     - serious
     - NMOS sink units on the middle node, each over its own source
       resistor of about 120 mV at tt, which holds a unit's spread to 6.5 to
       12.9% a sigma over the corners and crossings; the sinks rise only
       1.25 times with coarse2, so the resistor's drop leaves headroom at ss
       and setting 7. An own row holds the largest step under mismatch.
     - dac_min_step at tt, ss and ff and dac_largest_step (mismatch bench),
       and the sink headroom rows at ss and slow-cold (osc bench), met in
       the CI run of commit aad06b2 (0.485 to 0.732 and 1.312 to 1.621 LSB;
       47.3 and 155.7 mV).
   * - E5
     - With ff models, -40 C, 0.735 V and passives +20% the nominal range
       already misses (7.483 against 7.604 GHz). Nine single devices in the
       control path spread the ring's current about 12% a sigma, so
       slow-cold and that crossing fail near 1.7 sigma, while the mismatch
       bench holds range at tt only.
     - serious
     - Repeated units for the ring's mirror, diode and starving devices and
       the DAC's copy stage, a wider trim (a fourth bit, or a ratio of 4.5 or
       more), and mismatch range rows at both crossings. Not built yet;
       range_high_fast_passives_high and single_device_copies stay in
       signoff/pending.
     - range_high_fast_passives_high (osc bench at ff) and mismatch_range
       (tt). The mismatch rows at the two crossings are not written yet.
   * - E6
     - With an ideal control current band 31 pushes -10.9 MHz/mV at tt and
       about -15 MHz/mV at ff, and the standing chain's positive coefficient
       brings that to -6.7 and -10.1, so the cascode then listed would remove
       the cancellation. With ss models, 125 C and passives -20% the sign
       flips to +15.1 MHz/mV.
     - serious
     - A control current that rises with the supply as much as the ring's
       swing does, or a regulated ring supply, with pushing printed at every
       crossing, after the specification is built. Not built yet;
       supply_spur stays in signoff/pending.
     - supply_spur (osc bench, tt, ss and ff). Pushing at the crossings is
       not printed yet.
   * - E7
     - From the netlists alone the reference spur is -46.7, -50.7 and
       -40.6 dBc at tt, ss and ff against the twins' -44.0, -52.1 and -37.0,
       and the DAC tone at a fraction of one half -45.9, -49.5 and -42.4 dBc
       against -38.7, -46.2 and -36.9.
     - minor
     - The twins toggle exactly one fine line on every fb edge, with every
       other line held and merged, and start in lock from a calibration
       run. The reference spur then lies within 3.0 dB of the hand estimate
       at every corner; the DAC's tone, scaled to the fine step, is estimated
       at -70.4, -74.1 and -66.9 dBc, and the largest other sideband reads
       -63.4, -60.5 and -61.6 dBc, so it is no longer the DAC's tone (its
       source is not traced).
     - reference_spur and dac_sideband from the loop bench (CI run of commit
       aad06b2), named in the datasheet beside the hand estimates, and the
       loop bench's test that the twins switch only the toggled line.
   * - E8
     - Pending rows, documents and tests that did not match the runs: the
       source of dac_min_step, the goal's and the crossings' rows, hand-run
       figures without a run, the coarse-trim notes against CI, this table's
       R9, three misses without a failure note, five measurement functions
       without known-answer tests, a fixed HOME and kit path, yosys required
       and not installed, and the planted fault's comment.
     - minor
     - The pending rows name the CI run and the -9.7 mV headroom miss. Each
       hand-run figure names its commit, command and date, or says that they
       were not recorded (the bias table's driver is not in the repository,
       and the divider crossings and the two-finger attempt name no
       command). The coarse-trim notes quote the CI run and an operating
       point rerun of the headroom table. R1, R4 and R9 name what runs.
       Design failures has notes for range_high_fast_passives_high,
       supply_spur and dac_sideband. .ci/run sets no HOME, installs what
       Debian serves and checks the image's ngspice, Icarus 13, signoff and
       kit; the benches take the kit from PDK_ROOT and fail naming it;
       yosys was dropped then, and is checked again as an image tool since
       the logic's synthesis check (make synth-check) needs it. divider.high_times now fails on a wave
       with no whole pulse, which the high-time check had passed over when
       one of fb and mid had none.
     - tests/test_spice.py (read_table, PDK_ROOT, headroom_from),
       tests/test_mismatch.py (typical_rows), tests/test_divider_bench.py
       (high_times), tests/test_benches.py (case_figures), and this table.
   * - E9
     - The control mirror's current noise, the standing current and nbias
       reach every stage at once, so the control path may set the jitter.
     - holds, not mended
     - The model's jitter counts the control mirror, the standing chain,
       the bias, the DAC and the proportional path as sources of their own,
       beside the ring's devices through their impulse sensitivity. The
       estimate misses the 5 ps row by about four times, and the bias
       through nbias and the standing chain's mirror ratio is the largest
       source (77.5% of the power at tt), so the mend belongs to the
       control path's work.
     - jitter_rms_ps and every source's share at tt, ss and ff (model
       bench, doc/jitter.md), listed in signoff/pending.

Review of the revised plan
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 10 28 26

   * - Id
     - Failing case
     - Outcome
     - Fix or rule
     - Covered by
   * - F1
     - A lock step of 1/2048 of a coarse unit puts the integral zero at
       0.47 of the crossover at tt and 0.95 at ff.
     - fixed
     - A lock step of 1/16384 of a coarse unit, with the rule that the zero
       lies at a quarter of the crossover or lower.
     - integral_zero for every N at tt, ss and ff (model bench).
   * - F2
     - A hand-off from the acquiring gear straight to the lock step leaves
       up to 3.4 MHz, held as up to 27 ps for thousands of cycles.
     - fixed
     - Entry at the middle of the last swing, then the step divided by 4
       after each balanced stretch of 64 cycles.
     - tests/rtl/test_integrator.sv (the entry and every stage's step) and
       gear_returns (model bench). The logic bench's case is not built yet.
   * - F3
     - Every coarse transfer is a frequency step of the unit's error, about
       5.7 MHz at 3 sigma, and a loop balanced at a boundary would toggle it.
     - fixed in part
     - The coarse code moves only at the ends of the fine range, so a
       balance at a boundary moves one unit and no more. The weight that
       would hold each transfer's phase hit within 15 ps at 3 sigma is not
       built (signoff/pending, transfer_weight).
     - The balance held at either end of the fine range in
       tests/rtl/test_integrator.sv. The logic bench's ramp with its printed
       transfer hits is not built yet.
   * - F4
     - Degeneration does not fit the DAC units' headroom, and stacking does
       not fit the device count.
     - fixed
     - NMOS sink units on the middle node, with the standing current raised
       by the DAC's span.
     - dac_headroom and dac_headroom_slow_cold (osc bench), dac_unit_headroom
       (dac bench).
   * - F5
     - A window of 32 cycles counts a loop that slips a cycle every 24 to
       35 cycles as locked.
     - fixed
     - W = 256, not programmable.
     - rtl/lock_detector.sv has no window input, and a slipping pattern
       (W + 1 and W - 2 in turn) declares no lock in
       tests/rtl/test_lock_detector.sv. The logic bench's case with the
       integrator railed at 1.3 times the hold range is not built yet.

Review of the loop's return to CI
---------------------------------

The loop bench's return to CI was reviewed from the netlists, the settling and
transistor decks of a clean-clone CI run, the lock plot and the datasheet, with
the loop's gain, bandwidth and spur checked by hand at N = 30.

.. list-table::
   :header-rows: 1
   :widths: 6 30 10 28 26

   * - Id
     - Failing case
     - Outcome
     - Fix or rule
     - Covered by
   * - G1
     - The bandwidth over fu follows the filter's poles, 1.36 fu at ff to
       1.69 fu at ss, and a trim code was 9 to 14% of Ip at N = 30, so the
       rounding moved fu by up to 7% where ff has the least margin.
     - fixed
     - A trim code is one copy of a DAC coarse unit, about 4.5% of Ip at
       N = 30, and the trim is set from the band's counted step alone,
       aimed at fu = 2.7 MHz (Loop model, Gain trim).
     - gain_trim at tt, ss and ff (loop bench, N = 30), and bandwidth and
       phase_margin for every N at the lock code and both ends of the
       band's DAC range at tt, ss and ff (model bench). The bandwidth over
       fu came out at 1.53 to 1.55 at tt, 1.67 to 1.70 at ss and 1.37 to
       1.38 at ff in the clean-clone CI run of commit 5d706cb, as the hand
       figures said.
   * - G2
     - CI's CPU time (210.6 and 257.2 minutes in two runs of the same
       benches) leaves no room for the model, the cold starts, the logic
       bench and the flow.
     - fixed in part
     - A CPU line for every bench in the plan (Verification), printed by
       .ci/run beside each bench's own figure. The clean-clone CI run of
       commit e38dabd took 21.9 minutes wall and 96.6 CPU minutes, every
       bench within its line (loop 69.2 against 72), and that of 8c5b32b,
       with the same decks, 25.6 and 114.5 (loop 83.1), with the settling run
       at 6 ps and 0.1 fF (4 ps at ff), the transistor parts stepped on
       their own, and the divider's step capped by corner.
     - .ci/run's bench lines (onadcclock/benchcpu.py, tests/test_benchcpu.py).
       Benches over their line are listed in signoff/pending.
   * - G3
     - A coarse-trim step in lock (15.4 to 22.2% of the control current) is
       larger than the DAC's span (17.3% at settings 0 to 3, 10.3% at 4 to
       7), so a temperature ramp after calibration loses lock.
     - not built
     - A wider trim with steps of at most two thirds of the DAC's span, and
       repeated units in the ring's mirror, diode and starving devices.
     - The control path and trim work and the logic bench's temperature
       ramps, not built yet. The logic takes the trim's width as a
       parameter (TRIM_BITS of pll_control and band_search, tested at 3
       bits and synthesised at 5).
   * - G4
     - In the lock gear's window the early share is 1.00 at tt, 0.98 at ss
       and 0.84 at ff, so the gears may hunt.
     - checked in the model
     - The model runs 20 us after the entry and prints the share per
       window and every return to the fast gear.
     - gear_returns and lock_before_entry for every N at tt, ss and ff
       (model bench, CI run of commit 5d706cb): no return, every window's
       share between 0.35 and 0.59. The settling run's window was a residue of its entry 130 to
       190 cycles earlier, which the model's longer run shows settling
       within two windows. In lock the logic raises the step by one stage
       instead of returning to the fast gear (H4). The logic bench's case at
       every N is not built yet.
   * - G5
     - The dac bench's jump at ff models, -40 C and passives +20%
       (steps of 0.441 and 1.515 LSB at coarse codes 79 to 84) is not
       traced.
     - traced in part
     - The dac bench's sweep now steps each line so that every point
       converges from the last, and repeats a sweep in which any point falls
       back on gmin stepping. By hand at that crossing
       (`ONADCCLOCK_CORNER=fast_passives_high python3 benches/dac.py` on
       commit 0e5916f, 2026-12-24) no point fell back and the coarse sweep at
       setting 7 read 0.998 to 1.001 LSB, so the jump came from gmin
       stepping landing on another solution. The transient over those codes
       from a settled start was not run.
     - The dac bench by hand at the crossing (Design failures, dac). The
       transient is left for the control path and trim work
       (signoff/pending, crossing_benches).

Review of the plan revised for G1 to G5
---------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 10 28 26

   * - Id
     - Failing case
     - Outcome
     - Fix or rule
     - Covered by
   * - H1
     - The integral-zero rule allows a zero at a quarter of the crossover,
       which leaves 48.6 to 50.9 deg of phase margin at ss against 55.
     - fixed
     - The lock step is set for 57 deg or more at every corner, band and N,
       with the zero at or below a quarter of the crossover.
     - phase_margin and integral_zero for every N at tt, ss and ff (model
       bench, CI run of commit 5d706cb): the least margin is 62.2 deg at ss
       and the zero lies at 0.058 to 0.073 of fu. The linear form gives 48.9 deg for the failing case
       (tests/test_model.py, test_h1_case_phase_margin).
   * - H2
     - Fifteen trim steps of two thirds of the DAC's span reach under 3.8
       times, narrower than today's trim.
     - not built
     - Five trim bits, or four with a wider DAC span at the high settings.
     - An own osc row on the trim's ratio and a mismatch row on the largest
       step, in the control path and trim work, not built yet.
   * - H3
     - The proportional units were biased from the constant-gm current,
       which falls to 0.61 to 0.67 times from 125 to -40 C while the ring's
       gain hardly moves, so a loop trimmed hot ends near 1.7 MHz cold.
     - fixed
     - The proportional units are copies of a DAC coarse unit on the DAC's
       trimmed sink gate, so Ip follows the ring's current, and the gain
       trim corrects only for the band and N.
     - gain_trim at tt (25 C), ss (125 C) and ff (-40 C), each after its own
       coarse trim (loop bench). The logic bench's temperature ramps are not
       built yet.
   * - H4
     - A coarse transfer in lock holds the early share one-sided for more
       than two windows, so the integrator returns to the fast gear.
     - fixed in the logic
     - Two one-sided windows in lock raise the integrator's step by one
       stage instead, and only the count clears lock.
     - The lock detector's raise (one for two one-sided windows, two for
       four, lock kept) in tests/rtl/test_lock_detector.sv, and the
       integrator's raise by one stage in tests/rtl/test_integrator.sv. The
       logic bench's ramp at ff is not built yet.
   * - H5
     - The CPU budget does not close: the loop bench alone took 108 CPU
       minutes, and CI's CPU time spreads by a fifth between runs.
     - fixed in part (the clean-clone CI run of commit aed8486 on two cores
       took 55.4 minutes wall and 101.8 CPU minutes; the model bench, with
       its planted fault's reruns, is over its line, signoff/pending,
       model_cost)
     - A CPU table of 160 minutes or less in the plan, each bench on its
       line, the loop bench at 24 a corner.
     - .ci/run's bench lines. Benches over their line are listed in
       signoff/pending.

Review of the proportional bias and CI's cost
---------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 10 28 26

   * - Id
     - Failing case
     - Outcome
     - Fix or rule
     - Covered by
   * - J1
     - On a machine whose python3 is the distribution's own, `pip install`
       is refused (externally managed), so .ci/run stopped within a second.
     - fixed
     - .ci/run and `make` put the Python packages into a virtual
       environment under build/venv, with the system's packages visible,
       and run every bench, test and plot with its python, which signoff's
       commands reach through PATH.
     - The clean-clone CI run of commit 5d706cb, `env -i
       PATH=/usr/local/bin:/usr/bin:/bin HOME= PDK_ROOT=/opt/pdk CI=true
       bash .ci/run`, which made build/venv from Debian's python3 and exited
       0 (README, Results).
   * - J2
     - The loop bench's CPU line (72) lay inside the spread of its own
       runs (61.5 to 83.1).
     - fixed
     - The lines are loop 80, osc 10, dac 5, mismatch 10, detector and
       divider 10 and model 10 (onadcclock/benchcpu.py).
     - .ci/run's bench lines in each clean-clone run: in that of commit
       5d706cb the loop bench took 60.4 against 80, and the model bench
       22.6 with its planted fault's reruns against 10 (signoff/pending,
       model_cost); in the two-core run of commit aed8486, 59.0 and 22.3.

Review of the plan after the proportional bias
----------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 10 28 26

   * - Id
     - Failing case
     - Outcome
     - Fix or rule
     - Covered by
   * - K1
     - The DAC's coarse unit does not follow the standing current over the
       coarse-trim settings (211.6 nA at setting 3 and 160.5 nA at setting
       4 at tt in the model bench), so Ip over the ring's current, and fu,
       step when the setting steps; within one band fu also moves along
       the band's curve, while the trim reads the secant step.
     - fixed in part
     - The model prints bandwidth and phase margin at the lock code and at
       both ends of the band's DAC range. A trim that scales the standing,
       DAC and proportional units by the same ratio is not built yet.
     - bandwidth and phase_margin at the three codes for every N (model
       bench); the same-ratio trim and its own row belong to the control
       path and trim work (signoff/pending, same_ratio_trim).
   * - K2
     - A band or trim step in lock cleared lock under one rule, and the
       temperature ramp must hold lock through 9 to 11 steps at N = 30.
     - fixed in the logic
     - A band or trim step does not clear lock (a trim step that the DAC
       cannot absorb still loses it, K5). The code change is written first
       and the band or setting two fb edges later, a one-sided share raises
       the step one stage, and only the count clears lock.
     - tests/rtl/test_band_step.sv, and in tests/rtl/test_pll_control.sv a
       band step at N = 16 and a trim step at N = 30 in lock with no lock
       drop, their phase hits printed (104 and 358 ps on the behavioural
       ring). The ramps are not built yet.
   * - K3
     - Full temperature ramps do not fit the cocotb bench.
     - not built
     - Ramps on the bit-exact Python mirror of the logic in the model bench
       at ss and ff, one span repeated in cocotb.
     - The logic bench and the ramps, not built yet.
   * - K4
     - The model would know only the chosen coarse-trim setting, while the
       search visits every setting from the lowest upward.
     - fixed
     - The model bench measures the standing current, the DAC's units and
       the proportional unit at every setting at DC, and the ring in every
       band at the lowest, chosen and highest settings.
     - The model bench's parameter print for every setting, and
       tests/test_model_bench.py, where a parameter set missing a setting
       fails.
   * - K5
     - A coarse-trim step in lock loses lock: the DAC's span absorbs only
       the step between settings 2 and 3 (G3).
     - still open
     - The sequencer relocks through a new search; finer trim steps (G3).
     - signoff/pending, mismatch_range_crossings.

