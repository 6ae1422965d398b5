# Design failures

Each failure met while building the blocks and benches, with its cause and fix.
Open items stay in signoff/pending.

## Blocks

| Block | Symptom | Cause | Fix |
|---|---|---|---|
| oscillator | Each band tuned over only 2.5% with the DAC. | Small 4-fin inverters in series with the starving devices set the stage delay, so the control current hardly mattered. | 96-fin slvt inverters, so the starving devices set the delay. Span is now 10 to 16% a band at tt. |
| oscillator | One band spanned 26% and the top two bands were 1% apart. | The fastest bands had too little load, so the ring ran near its intrinsic speed. | A fixed 24 fF a stage and band capacitors scaled to it. |
| oscillator | Span of 3 to 11 MHz a DAC step, against the plan's 4 MHz. | 32 binary capacitor bands give steps of 2 to 7% from bottom to top, so the DAC's span must exceed 8% of the frequency, and 127 units then step 6 MHz or more near 7.5 GHz. | Not fixed. Listed in signoff/pending for the jitter budget. |
| bias, filter | ngspice stopped with "device already exists". | Device names are case-insensitive, so a designed capacitor `Cnbias` clashed with the wire load `cnbias`. | Designed capacitors carry names of their own. |
| proportional | Ip reached only 35.7 uA at trim 63. | The steering switches dropped 0.1 to 0.2 V at 36 uA and pushed the PMOS source near triode. | Wider switches (PMOS 8 fins, NMOS 4 fins) and 8-fin mirrors. Ip now reaches 39 uA at tt and 33 uA at ss. |
| proportional | Up and down currents differ by -4% at trim 3 and up to +9% at trim 63 at ss. | The copy mirror's drain follows the sink diode, not the control node. | Best match placed near trim 16 with a 100 nm sink diode. The rest is left, and the integral path absorbs the offset. |
| proportional | -44 nA net output with enable low while q toggles. | The floating source and sink nodes pump charge through the dump switches. | Not fixed. Small against the DAC's 180 nA step. |
| divider | Retiming setup margin of 13.5 ps at M = 14 at tt, headed for a one-period slip at ss. | The prescaler toggles on the falling ring edge, so its data reached the retiming flop just before the rising sampling edge. | The data is first caught on the falling ring edge, then fb and mid are retimed by identical flops on the same rising edge. The worst margin is now 25 ps (ff). |
| divider, prescaler | The operating point fails even for one flop at SS and -40 C. | Dynamic TSPC nodes float at DC. | Benches solve the operating point without the dividers and start the transient with uic from it, the dividers' nodes at 0 V. |
| integrator | ngspice hung at full CPU in co-simulation. | The Icarus bridge of d_cosim keeps only the first 32-bit word of a port. | The thermometer leaves the cosim wrapper in four words. |
| integrator | Every code change arrived 1 ns late. | d_cosim's own output delay defaults to 1 ns, as the XSPICE bridges do. | delay=10p on the model, and every bridge delay set explicitly. |
| integrator | The preset could load as unknown when reset is asserted at time 0. | The thermometer preset came from a separate combinational block. | The preset is decoded inside the reset branch. |
| bias | One seed in 40 stayed at 0.99 uA with the start-up still injecting. | A multiplier ratio of 4 gave about 36 mV of weak-inversion drive, less than a 2-sigma offset of 15 mV devices, so a low state held. | Ratio 144 (about 130 mV), repeated unit devices, 40 of 40 seeds start at every corner and crossing with 1 ns and 1 us ramps. |
| bias | A PMOS unit diode could not stack on the multiplier and 150 mV across the resistor at 0.665 V. | A pmos_lvt l=100n unit needs 0.51 to 0.59 V at 10 uA. | A low-density slvt core mirror; pbias is copied from nbias. |
| bias | The multipliers sat in triode at 125 C and 0.665 V (7 to 50 mV Vds). | The diode-connected core's Vsg plus up to 0.34 V across the resistor left no room. | Weak-inversion followers shift the core gate below the multipliers' drain, which leaves them 0.13 V or more. |
| bias | "Timestep too small" at the start-up's release. | The 0.15 fF kick node swung 0.4 V in 100 ps. | 10 fF on the kick node. |
| bias | The unit current moved 57 %/V at tt and 158 %/V at ss, about 4.3 MHz/mV of ring pushing at 7.5 GHz. | The feed PMOS had 0.14 to 0.19 V across it at 0.665 V and 125 C, and its drain followed the supply while the core side's did not. | A five-device amplifier holds the multipliers' drain (sense) at nbias, so feed and core mirrors see the same drain voltage: 0.2 %/V at tt, 7.9 %/V at ss. |
| bias | An amplifier with a whole unit as its tail latched at three times the current (406 mV on the resistor), and the start check called it started. | The tail, biased from nbias, closed a positive feedback loop. | The tail is a fifth of a unit. |
| bias | nbias oscillated at 300 to 400 mV peak to peak. | Two high-impedance poles in the amplifier loop. | A 100 fF Miller capacitor between sense and core. |
| oscillator | The band ratio grew to 3.86 with 3.1 fF band units after the change to NMOS switches. | An NMOS switch to vss connects the whole capacitor, where the PMOS switch to vdd left part of it floating. | 1.8 fF band units and 16 fF fixed load. |
| dac | With passives +20% at ff the highest setting reached only 7.16 to 7.63 GHz with a 2.97 to 1 trim. | The bias current spreads 3.5 to 1 over the crossings, and the capacitors' +20% adds to it. | A 3.33 to 1 trim and 21 standing units. |
| dac | A pole of the units' own (20 pF through 250 ohm) slowed the ring's settling and loaded the middle node. | At the summing node it put the proportional path's lower pole near 5 MHz. | Removed. The DAC step stays above 4 MHz (listed in signoff/pending). |
| dac | The units had -83 mV of headroom at ss and the highest setting. | One-fin 400 nm units need a large saturation voltage at the raised current. | Two-fin 200 nm units, 34 mV at ss and setting 7. |
| dac | ngspice stopped with "device already exists". | Cunits and the wire load cunits differ only in case. | The designed capacitor was removed with the pole above. |
| dac | Segmented sink DAC: a fine step read 11.9 nA against a fine unit of 13.2 nA at tt, and a coarse step 17.6 fine steps (dac bench by hand, 2026-12-24). | An off slvt switch leaks through its sink, about 1.3 nA at tt and a third of a fine unit at 125 C. | rvt switches (40 nm and one fin for the fine units), which leak under 1% of a fine unit at 125 C; a coarse step then reads 16.00 fine steps. |
| dac | Sinks whose current doubled with coarse2 had -61 mV of headroom at ss and setting 7 (operating points by hand, 2026-12-24). | The degeneration's drop doubles with the unit current, on a middle node at about 0.30 V. | Three of the eight copy units leave through a switch when coarse2 is set, so the sinks rise only 1.25 times there; 46 mV at ss and setting 7 in the osc bench by hand. The DAC's span then falls below the trim's steps at settings 4 to 7 (Coarse trim, band choice and integral DAC, Trim in lock; signoff/pending). |
| divider | At ss and 9.43 GHz, with phase2 two thirds of a period behind phase1 as in the ring, the catch setup was 1.5 ps and mid came 14 ring periods after fb. | The prescaler's data reach the catch flops about 52 ps (tt) to 64 ps (ss) after phase2's falling edge, which leaves two thirds of a period less that. The bench clocked both from one phase and reported 41.6 ps. | The catch and retime flops are clocked from phase2 through eight more gates. The worst margin over 4 to 11.5 GHz is now 30.6 ps (ss). |
| divider | Data reached the catch flops up to 30 ps apart at tt and 11.5 GHz. | Odd-M mid came 15 to 20 ps early, and even-M fb 8 ps late because the even-mid pass gate loads phase. | Two inverters on the late path and a 2-fin phase inverter. The spread is now 12 ps. |
| sampler | 4 of 30 mismatch seeds decided the same way whatever the detector latch held (seed 5 pulled outd low with q still low at ref = mid + 28.6 ps), and at ss one seed flipped only at -24.1 ps. | The finish pair pulled each output straight to the tail while both outputs were still high, a path with no input information that raced the input path. | The finish pair's gate is 40 nm instead of 20 nm, so it loses to the input path. By a hand run of the bench's search, 30 of 30 seeds then have a decision point at tt (3 sigma 4.33 ps) and at ss (5.90 ps). |
| sampler | With the finish path gated by its own side's input, the output stuck at 0.17 V and no decision was made (detector bench, tt). | d and db swap during the decision and cut off the path of the output already falling. | Reverted. |
| sampler | With each finish path enabled by an inverter of its own output, seeds 14 and 17 hung at 0.55 V and 0.36 V. | The outputs stalled below the inverter's switch point. | Reverted. |
| sampler | With a 60 nm finish pair, seed 8 at ss (a near tie) did not decide before the sample clock fell. | The finish pair was too weak at ss. | 40 nm. |
| dac | Unit 5 of seed 30 gives a step of 0.0515 LSB at ff (mismatch bench, CI run of commit a7e1cb3). | A unit source that small has a large share of its current in a 15 mV offset. | Not fixed; listed in signoff/pending. |
| dac | A two-finger unit source (each unit's offset averaged over two devices, 12 diode units and a 2-fin trim diode to hold full scale within 0.8%) raised dac_min_step at ff from 0.0515 to 0.1757 LSB (mismatch bench by hand on a generator that was never committed, first recorded in commit 2f137f9; the run's command and date were not recorded, and it was not rerun), but every deck holding the DAC ran 37 to 71% slower, and the new devices re-drew the offsets of the devices listed after them, so that 2 of 30 seeds (20 and 12) then missed the range at tt. | Unit 5 of seed 30 drew -70.3 mV on its source, a 4.7 sigma draw, and the units run near weak inversion (the log of the unit current moves 32/V with the source's offset at ff, and by 0.07/V or less with the switch's). The range misses came from single-device copies: seed 20's unit current fell to 0.22 of nominal from Ncopy at -30.7 mV and its copy diode at +33.2 mV, and seed 12 had -44.5 mV on a copy diode and -24 mV on the ring's single mirror. | Not adopted: the DAC stays at one device a unit, dac_min_step at ff stays open in signoff/pending, and the single-device copies of the DAC and the ring are listed there too. |
| proportional | With the trim units moved onto the DAC's sink gate, the DAC's unit current rose 1.5 times from trim 1 to trim 63. | The new port was named sinkgate, which is also the name of the block's own sink mirror gate, so the two nodes were one. | The port is named dacgate. |
| proportional | Ip ran 5 to 8% above its trim code times a DAC coarse unit at trim 21 (up 1.045, down 1.062 times the summed unit current at tt), with a 7% budget for the whole gain trim. | 40 nm PMOS mirrors and the two-fin sink mirror gain a few percent from the drain voltage difference between diode and output. | 200 nm PMOS and NMOS mirrors: 1.016 and 1.010 at tt, within 2.1% at every corner at trim 21 (operating points of the block with the DAC and bias at 0.35 V on the output and setting 3, by a hand script that was not committed, on the blocks of commit 9bf4970, 2026-12-24). |

## Logic

| Module | Symptom | Cause | Fix |
|---|---|---|---|
| pll_control | Icarus and read_slang refused the first top level and its reset test at the clock's port. | ref is a SystemVerilog keyword (a task argument's direction), and before is another. | The reference clock's port is named reference. |
| band_search | Worked by hand on the closed test's ring table at N = 16, a band step from 7 to 8 at the top rail lowered the code by 257, where 273 holds the frequency. | The step was the neighbour's difference at the middle code over the band's gain, but a band or trim step scales the ring's frequency, so at a rail the change is larger by the rail's count over the neighbour's. | The step is D x R x 1488 / (G x C) (Logic, Coarse trim and band search). The band step's phase hit in the closed test fell from 112 to 104 ps. |
| band_search | The search alone synthesised to 4942 generic cells, more than half of the logic. | The step codes' products (difference times rail times 1488, and G times the neighbour's count, 42 bits) were combinational. | One shift-and-add multiplier (product) used three times in turn: 2833 cells. |
| test_pll_control | Over a drift in lock with a trim step at N = 30, the closed test's largest phase error was 1.04 ns. | The testbench's ring took the DAC code at once, so the code written two fb edges before the trim moved the ring by 12.5% for 8 ns. In the circuit the code reaches the ring through Csecond. | The testbench's ring takes the code through an 8 ns pole. The largest error then reads 495 ps, most of it the drift's own lag, and the step's hit 358 ps, near the 0.37 A tau of the step's peak (Logic, Band and trim steps in lock). |
| band_step, test_pll_control | The documents said that lock is kept through a coarse-trim step in lock, which holds only on the closed test's behavioural ring. | That ring's DAC spans 22% of its code-0 frequency at every setting, more than its trim steps of 20% down to 9.1%. The transistor ring's sinks span 17.3% of the control current at settings 0 to 3 and 10.3% at 4 to 7, against steps of 15.4 to 22.2%, so only the step between settings 2 and 3 is absorbed, and the step's code change, limited to the DAC's 1488 codes, cannot hold the frequency at the others. | Not fixed. The documents say that such a step loses lock and that the sequencer relocks through a new search (Logic, Band and trim steps in lock; Coarse trim, band choice and integral DAC, Trim in lock). The finer trim is open (signoff/pending, mismatch_range_crossings). |

## Benches

| Bench | Symptom | Cause | Fix |
|---|---|---|---|
| dac | The operating point failed at code 84 at ss in CI, so the bench gave no figure there. | The bench loaded the DAC with the whole ring, and each of 128 operating points had to find the ring's balance point, which gmin and source stepping missed at that code. | The DAC is loaded by the ring's devices on its control node, with the ring side held at mid-rail. All five corners and crossings then solve every code, with the smallest step 0.995 LSB at ss. |
| loop | "Timestep too small" at a reference edge about 50 ns into the settling run. | The XSPICE d_osc oscillator, driven by a moving control voltage, schedules edges that the analog solver cannot meet. | The behavioural oscillator is an analog phase integrator of the fitted frequency, from which fb and mid are made. |
| loop | "Timestep too small" when a DAC code changed at a 5 ps step. | 127 code lines with 20 ps edges switched together beside the detector's edges. | The code lines rise and fall in 100 ps, as from logic drivers. |
| loop | "Timestep too small" within the first 40 ps with a 10 or 20 ps maximum step, and at 5 ps in four of five settling runs (at 2 ns at ff, near 140 ns at tt and ss). | The transistor detector, sampler and proportional path need small steps at their edges, where XSPICE events also fall, and trap and gear integration both fail there. | The settling run uses a 3.5 ps maximum step, and runs again at 2.5 ps if ngspice still stops. |
| loop | The settling run held a static phase error of 765 ps and the integrator could not remove it before the lock gear. | The behavioural ring was fitted against the control node's voltage, where the ring's gain is about 110 GHz/V, so a millivolt between the stand-in and the ring moved it by 100 MHz. | The fit is against the current into the control node, sensed in front of the stand-in. |
| loop | A static phase error of 300 to 400 ps remained at tt and ss. | The DAC's standing current was taken at 0.4 V, while the control node sits near 0.36 V, where the DAC gives 3 uA (1.4%) more, which is about 70 MHz. | The DAC and proportional currents are taken at the control node's measured voltage. |
| loop | The run was called locked with a static error of 765 ps. | The lock test looked only at the spread of the phase error and the count. | The lock test also needs the integrator's early share in the window between 25% and 75%, as the lock detector of the plan does. |
| loop | The transistor run's reference was placed against a mid edge that the divider made while starting up. | The divider starts from an arbitrary state, so its first period is irregular. | The reference is placed from the last mid edge of a 6 ns first pass. |
| loop, osc | The ring ran 2% faster in closed-loop runs than the fit and the preset code said. | The ring's frequency keeps rising for about 5 ns after its start from the operating point, and the ring runs measured from 1 ns on. | Ring runs last 7 ns and measure from 5 ns on. |
| loop | The fitted fb-to-mid interval could be off by tens of ps. | It was computed from a mean ring period taken while the ring was still settling. | fb and mid delays are each taken from the ring edge just before them, and the interval is a count of ring edges. |
| loop | The settling run at ff stopped with "Timestep too small" at 2.5, 3.0 and 3.5 ps maximum steps, at times from 0.5 to 486 ns, with gear integration too. | The control current was sensed by a 0 V source between two capacitive nodes. After a rejected step its branch current rang at +-1.3 A, a mode that trap integration leaves undamped, and the behavioural phase, which integrates the fitted frequency of that current, ran away. | The current is sensed across 1 ohm, which drops 0.25 mV (about 0.1 LSB of the DAC). The ff deck that had failed at 0.5 ns then ran past 520 ns at 3.0 ps. |
| loop | With the 1 ohm sense the ff settling run still stopped with "Timestep too small": at 86 ns with a 3.5 ps maximum step and at 490 ns with 2.5 ps, and the same with gear integration or itl4 = 100. | On ff devices at -40 C, Newton fails at every step down to the smallest where the sampler decides, or, in a test deck with no XSPICE device, at an edge of the reference driver. The failing point moves with any change to the deck (step, DAC line edges, co-simulation delay), so it is a rare alignment of a step with a fast edge. Test decks of the first 200 ns were run: itl4 = 400, gmin = 1e-10, xtrtol = 7 and gidlmod = 0 (in a copy of the models) still stopped; reltol = 1e-4, cshunt = 0.01 fF and igcmod = 0 (in a copy of the models) got through, but reltol = 1e-4 stopped at 222 ns in the whole run. The cause inside the solver or the models was not found. | The settling run is repeated at 3.5, 3.0, 2.5 and 2.0 ps maximum steps until one finishes. In hand runs at ff the whole bench finished at 3.0 ps and, in a separate run, at 2.0 ps, locked both times, with systematic phase errors of 0.70 and 0.42 ps; the CI run of 2026-12-22 stopped at 86 ns at 3.5 ps and finished at 3.0 ps. |
| loop | CI found the loop unlocked at all three corners. Runs of the same version at tt and ss outside CI held the phase error within 17 ps over the lock window, but the integrator's early share there was 98% (tt) and 0% (ss), so the lock test failed. | The change to the lock gear froze the accumulator wherever the acquiring limit cycle had it, up to a quarter LSB from its centre. The proportional path then held that frequency error as a static phase error of -10 ps (tt) and +6 ps (ss), and at 1/4096 LSB a cycle the lock gear needs hundreds of cycles to remove it, so the early share stayed one-sided through the 100-cycle window. | The integrator enters the lock gear at the middle of the last swing of the limit cycle. The bench qualifies lock as the plan's lock detector does, on the count and the early share over the 40 cycles before the gear change, and then requires the count, the frequency and a spread of 20 ps or less over the 100 cycles after it. The early share in the lock gear is printed as a further figure. |
| divider | Runs at ff stopped with "Timestep too small" on the bench's clock driver nodes, mostly at steps over 3 ps and during start-up. | Not found. Gear, itl4, gmin, a larger driver, a sine source, a series resistor and a subcircuit wrapper did not help, and a 100 Mohm shunt made it worse. | A 0.1 fF shunt on every node, and one rerun at 2.5 ps or less for a point that still stops, named in the bench's output. |
| dac | A chain of 128 operating points took 4 minutes and failed to converge at some codes. | Each operating point started from the one before only through alter. | A DC sweep with every code line following one swept level, so each code starts from the last one's solution; itl1 and itl2 of 500. |
| osc | The preset start left the DAC's unit-gate node wrong and the ring drifted for 5 ns, so every run lasted 7 ns. | The bench preset the nodes instead of solving them. | Every ring run starts from an operating point in which only the ring's phases, the band plates and the loads' flop nodes are held; the drift from 20 to 40 ns is 0.013 to 0.021 LSB. |
| osc | The operating point failed with the prescaler and divider on the ring. | Their dynamic flop nodes have no operating point with the ring at its balance point. | Their inner nodes are held at 0 V for the operating point only. |
| mismatch bench | Code-0 operating points under mismatch hung for over 10 minutes, and seed 30's full-code point at ff failed. | A DC sweep of the codes fell back to gmin stepping at every code, with singular-matrix warnings at the bias's follower node. | The DAC's units are read from one full-code operating point, each unit's current through its own ammeter, with a 1 Tohm shunt on every node. |
| loop | The settling run's preset code was 3 LSB off and the loop held a phase error of +357 ps with every decision late. | The stand-in for the ring's control devices sits about 12 mV above the oscillating ring's control node at the same current, which moves the standing current. | The stand-in's currents come from operating points of the DAC into the stand-in at each code, and the transistor twins' start is shifted by the difference. |
| loop | Ring runs read 0.5% fast from 5 to 7 ns. | The forward path now holds the filter, and Csecond, charged for the still ring, discharges into ctrl for tens of ns. | Each ring run also measures the current through Rsecond, and the excess times the sweep's gain is taken off. |
| loop | The settling run at tt held -190 ps with every decision early and never reached a limit cycle before the lock gear (loop bench at tt, 23:00). | The preset was taken from the raw ring frequencies, about 5 LSB off, not from the corrected fit. | The preset comes from the corrected fit. Not yet shown in a run. |
| loop | The fitted fb-to-mid interval read 16 ring periods. | It was counted over the divider's irregular first period with mean delays. | The interval is counted from the retiming edges of the last fb and mid pair. |
| loop | With a 5 ps maximum step the settling run lost lock even with cshunt. | The transistor blocks' edges need smaller steps. | The settling run keeps a 3.5 ps maximum step with cshunt and no retry; 3.5 and 3.0 ps agreed within 0.15 ps over 240 cycles. |
| loop | At ff the loop's ring runs put band 31 of setting 3 at 5.763 to 7.428 GHz, short of 7.5 GHz, where the osc bench measured up to 7.812 GHz (CI run of commit 8c320bb). | The loop's ring runs started from the forward path's operating point with the ring still, its band plates not at their running charge and the control node 26 mV above its running value. At 5 to 7 ns the ring still ran 8% fast and was slowing with Csecond's 7.6 ns time constant, which the correction from the excess current through Rsecond did not cover. | The loop bench measures its ring with the osc bench's ring runs, which start with the phases at the rails and the plates at their running charge (0.03% from 0.3 to 25 ns at tt, setting 3, band 31, full code, by hand), and pairs each code's frequency with the stand-in's currents at that code. By hand at ff, band 31 then spans 6.159 to 7.812 GHz with the preset at code 103. The transistor twins start the same way. |
| mismatch | At tt the bench stopped at seed 16: its bias, DAC and ring-current deck failed with "timestep too small" at nbias, so no tt mismatch row printed (CI run of commit 8c320bb). | At reltol 1e-5 Newton never converged on its own in that deck, even from the nominal solution; each operating point fell back to gmin stepping, whose result turned on rounding (reltol 1e-4, no rshunt or cshunt each let seed 16 through). | One deck a coarse-trim setting, each seed started from the nominal deck's node voltages (.nodeset) at reltol 1e-4. By hand all 720 seed operating points (30 seeds, 8 settings, tt, ss and ff) then converged without gmin stepping, and at tt every mismatch row was met. |
| mismatch | With the segmented sink DAC, seed 4 missed the range at tt by 1.9% (mismatch bench by hand, 2026-12-24). | The deck ran at code 0 (every sink on), and the full code's stage current was scaled from it by the standing current's share, which was off by -6.0 to +7.3% against operating points at the full code. | The full code is solved by a sweep of every line from on to off, starting from code 0's solution; a direct operating point there had failed at one seed and setting of 240. |
| dac | The bench took 500 to 1200 s of CPU a corner. | Newton failed at every point of the code sweep when a switch's gate stepped by a whole supply while its unit's drain sat at a high impedance, and each point burned about 1600 iterations in itl2, itl1 and gmin stepping. | The code lines rise over their code in four sweep points, measured from the switches' source node, with itl2 = 50 and noopiter: 29 s at tt, 43 s at ss and 97 s at ff, figures within 1e-3 LSB. |
| dac | With the ramped code lines, the gmin-stepping fallback at ff hit a singular matrix at the off diode of the standing mirror at setting 7, code 127. | The off diode's internal node has no conductance of its own. | gshunt = 1e-14 S on every node, under 1e-5 LSB in the units' current. |
| dac | The bench took 2.2 to 5.8 CPU minutes a corner, and 24.7 over tt, ss and ff with the planted fault's reruns, against 10 in the CPU table (signoff sim by hand on commit 6ecfc4e, two ngspice runs at a time, 2026-12-24). | One of the four points of nearly every code still fell back on gmin stepping (92 fallbacks in each coarse sweep at tt), and the fallbacks took about six of every seven Newton iterations. A fallback can also land on another solution. With falls of 0.2 of the supply a point, the fine sweep at ff and setting 3 fell back at every code and read a step of -1.5 LSB. | Each line falls by 0.15 of the supply a point until it has fallen by 0.6, then drops to 0 V in one point, five points a code. Every point of every sweep then converges from the last one in Newton at tt, ss and ff, with and without the planted fault, and a sweep with a fallback after its first point is repeated in eight finer points. The bench then took 3.8 CPU minutes over the three corners and the fault's reruns (commit 0e5916f), with every figure within 0.005 LSB of the old runs. |
| osc | Ring runs at ff stopped with "Timestep too small" (at nbias, xdac.feeddrain1 and the divider's ring input) at maximum steps of 3 ps and above, with cshunt. | Not found. | The 2 ps cap stays. The bench saves its work instead: runs stop at the last rising edge they measure (autostop), a run whose step already matches its measured frequency is not repeated, and the window is 3 cycles after 2 skipped (pushing keeps 5); 30 to 35% fewer Newton iterations, every figure within 0.03%. |
| loop | The settling run at ff stopped with "Timestep too small" 36 ps after the reference edge at 74 ns, with cshunt and a 3.5 ps maximum step (loop bench by hand). | As before at ff, a rare alignment of a step with a fast edge. | The run is repeated once at 3.0 ps, and the bench prints the step that finished (settling_step_ps). |
| loop | The transistor twins started with their control node 11 mV above the settling run's end and the ring at 12.5 GHz in the first nanosecond, so the plain twin sat 525 ps from lock (duty 0.13 off). | The twins started with uic from a partial operating point: the devices' inner nodes, the dividers and the band plates did not match the held nodes. | The twins start from an operating point with the filter, the ring's phases, its band plates and the dividers' flops held, as the osc bench does; the first pass runs with the proportional path off, and in the twins it closes at the first reference edge. The ring then holds 7.518 to 7.522 GHz over the 6 ns first pass at tt. |
| loop | In the transistor twins at tt the plain twin's decision turned early in its last two cycles, so the decision-flip check failed (by hand, 05:00). | With the proportional path closed, the ring runs about 10 MHz (0.8 LSB) below the first pass's 7.523 GHz, where the path was open. The settling run shows part of it: it balanced at 7.506 GHz where the fitted ring runs 7.513 GHz at the twins' code, so at lock the proportional path pulls the ring 7.16 MHz down, and the integrator holds the code that makes up for it. The twins' DAC is fixed, so nothing made up for it there. | Attempt 1: the twins' reference at the first pass's ring plus that pull (proportional_pull_mhz). By hand on commit c505171 the tt and ss twins then passed every check, but at ff (pull -6.19 MHz) the plain twin still ran 13.4 MHz below its reference and turned early at cycle 10. Attempt 2: a calibration run, a plain twin at that estimate, gives the frequency at which the transistor loop balances at its starting duty (its late cycles' ring moved by the proportional gain times the duty's change, balanced_frequency), and the twins run at that. From the ff run above it gives 7.514 GHz against the 7.532 GHz used. |
| loop | The settling run at tt on commit c505171 was not locked: early share 0.14 in the lock window (by hand; the same code had given 0.31 at 02:30 with ring points 40 kHz apart). | At 1/4096 LSB a cycle the lock gear moves the code by at most 0.025 LSB in the 100-cycle window, while an entry error of 0.03 LSB (0.4 MHz) is held by the proportional path as about 3 ps off the decision point, so the window's share was decided by the entry's error. | The lock gear steps 1/256 LSB a cycle: by hand on commit 211d664 the tt lock window's share was 0.50. |
| loop | With the 1/256 gear the ss lock window's spread was 22.95 ps against 20 (by hand, commit 211d664); the 1/4096 gear had given 18.9 ps. | The lock gear was asked for at a fixed cycle, which caught the acquiring limit cycle (+-19 ps at ss, half periods of 18 to 42 cycles over the corners) at -10 ps. The entry moved the code to the middle of the swing, and the lock window began with the phase still at -12 ps, so it held the transient from -12 to +11 ps. | The integrator enters the lock gear at the next turning point after the request, where the phase crosses the decision point, at the middle of the swing that ends there (RTL tests for the next peak, the next trough, a drift and a wait with no turning point). The bench asks for the lock gear 50 cycles before the lock window and requires the entry before it; the settling run lasts 290 cycles. |
| osc, divider | The osc bench's ring runs and the divider bench's runs each ran their whole transient twice (481 of 491 osc logs and 60 of 60 divider logs of the clean-clone CI run of commit e92d2b2 show two analyses). | In batch mode ngspice runs the netlist's analysis again after a control block that ran it, when the deck has .meas lines. | spice.run closes every control block with quit, with a test of a deck with a .meas line. The osc bench at tt then took 4.2 minutes wall and 11.3 CPU minutes alone on the machine, with every figure unchanged. |
| loop | With the calibration run, the twins at tt and ff started 0.0145 and 0.0170 off a duty of one half against 0.0125, though their decisions flipped (by hand, commit 21c3335). | The ring runs about 17 MHz fast for the first eight cycles after the proportional path closes, which carries the plain twin from 26 ps to about 75 ps late (tt, commit 211d664). The calibration run starts the same way, and its late cycles' ring, moved by the proportional gain times the duty's change, set the reference 8 MHz lower, which kept the twin late. A first-order model of the proportional loop (a pole of G/f, 0.066 a cycle at tt) predicted the plain twin's phase error from the calibration run's within 1 ps over its first four cycles. | Attempt 3: the twins fork from the calibration run's end state. The calibration run (10 cycles) keeps every node; both twins start from its state 0.75 of a period after its last edge, with their reference at the frequency that holds the reference 10 ps after mid (its last four cycles' ring moved by the proportional gain times the needed duty change) and their first edge 10 ps after the next mid. The start transient is then over before the twins begin: the plain twin's duty starts 0.0019, 0.0011 and 0.0023 off one half at tt, ss and ff (loop bench by hand, `signoff sim signoff/onadcclock.toml loop --corner C`, working tree over 3019bff, 2026-12-23, 16:39), and the twins run beside the settling run from the fitted code. |
| osc | With ff models, -40 C, 0.735 V and passives +20% the coarse-trim search reached setting 7 without band 31 reaching 7.604 GHz. Setting 7 stops at 7.483 GHz, so range_high_fast_passives_high (7.5 GHz) misses (osc bench, CI run of commit a7e1cb3). | The bias's unit current there is 5.41 uA, the lowest of every corner and crossing (bias hand runs in the datasheet, which name no commit or command). Before the drain equaliser it was 5.9 uA, and setting 7 then reached 7.989 GHz in the hand-run ranges of the coarse-trim notes, whose ring runs read high. With the capacitors +20% as well, setting 7's current no longer reaches the top. | Not fixed. The trim's range must widen (a fourth bit, or a ratio of 4.5 or more), and the mismatch range is to be held at this crossing too (design review, E5). Listed in signoff/pending. |
| osc | 1 mV of 250 MHz supply ripple gives a sideband of -37.4 dBc at tt and -33.9 dBc at ff against -41 dBc, from a pushing of -6.73 and -10.12 MHz/mV at band 31 and code 64; ss meets the row at -56.3 dBc with -0.77 MHz/mV (osc bench, CI run of commit a7e1cb3). | With an ideal control current the ring alone pushes about -10.9 MHz/mV at tt and -15 MHz/mV at ff (design review, E6). The standing chain's feed drains and standing sources follow vdd, so the control current rises 0.057%/mV at tt and 0.092%/mV at ss (operating points of the mismatch bench's nominal control deck at 0.695 and 0.705 V, setting 3, full code, by hand on commit 3019bff), which cancels part of the ring's pushing, and most of it at ss. | Not fixed. A cascode on the standing units would remove the cancellation and raise the spur to about -33 dBc. The fix taken is a control current that rises with the supply as much as the ring's swing does, or a regulated ring supply, once the specification is built (design review, E6). Listed in signoff/pending. |
| loop | The largest sideband besides the reference spur, with the DAC at the settled code + 1/2, was -38.7 dBc at 125 MHz at tt and -36.9 dBc at ff against the -45 dBc of dac_sideband; ss gave -46.2 dBc (loop bench, `signoff sim benches/loop.toml loop --corner C` by hand on commit 21c3335, 2026-12-23). | A first-order modulator at a code fraction of one half toggles one whole DAC step at 125 MHz, and that step at band 31 is 12.19 MHz at tt and 13.02 MHz at ff (osc bench, CI run of commit a7e1cb3), three times the plan's 4 MHz. A hand analysis of the netlists gives -45.9, -49.5 and -42.4 dBc at tt, ss and ff, so the twins read 3 to 7 dB high, which fits a stimulus of two LSB or the twins' start transient in a short record (design review, E7). | Partly fixed. With the twins forked in lock from the calibration run, toggling exactly one unit, the sideband reads -43.72, -48.24 and -39.89 dBc, within 2.5 dB of the hand analysis, and ss meets the row (loop bench by hand, commit d10cd3e). A segmented DAC whose toggled fine step is 1 MHz or less at band 31 (design review, E3) is not built yet. Listed in signoff/pending. |
| loop | With the settling run in the acquiring gear throughout, lock was not qualified at any corner: the phase error spread over the two windows of whole limit cycles was 35.9, 38.4 and 32.9 ps at tt, ss and ff against 20 ps, while the count, the early shares (0.50 to 0.54) and the frequency held (loop bench by hand, commit d10cd3e). | The acquiring gear's step of 1/32 LSB a cycle limit-cycles with a half period of 20 to 28 cycles and +-16 to +-19 ps of phase, which the 20 ps spread was never meant to hold; the earlier versions met it only in a window of the lock gear, which the settling run no longer enters. | The describing function of the bang-bang integral path around the proportional loop gives 33.7, 37.0 and 23.6 ps for the acquiring gear (Integrator, Acquiring limit cycle), so the 20 ps cannot hold there at the acquiring step that the lock time needs. The settling run now asks for the lock gear after its two acquiring windows, as the lock detector does, and holds the spread from the lock gear's stage 2 to the end of the run: 6.3, 11.2 and 7.2 ps, locked at every corner (CI run of commit 4649eba). A window in stage 1 held 20.2 ps at tt, because stage 1's 64 cycles are spent removing the frequency error that stage 0 leaves (hand run on the working tree over c541fb0). |
| loop | The settling run stopped with "Timestep too small" at a 5 ps maximum step at every corner (ff at 2.07 ns, at the sampler's first decision, also at 3.5, 4 and 4.5 ps; ss at 164 ns; tt at 442 ns) and at 3.5 ps at tt at 166 ns, with cshunt (loop bench by hand and test decks, 2026-12-23). | Not found. The stops fall at sampler decisions and near the reference's frequency step, and moved neither with the code lines' preset hold (a max() of two equal levels, replaced by a smooth blend) nor with the latches held for the operating point. | The settling run runs at 3 ps, which finished at every corner, and is repeated once at 2.5 ps after a stop. The maximum step could not be raised above 3 ps, so the bench takes 77 to 81 CPU minutes a corner (signoff/pending, loop_cost). |
| loop | The tt loop bench was stopped by signoff's 45-minute limit (hand run of the three corners side by side, 2026-12-23, 16:39). | Its 5 ps settling run stopped at 442 ns after 12 minutes, and the retry at 3 ps then ran past the limit. | The settling run starts at 3 ps, and the bench's limit is 100 minutes. |
| loop | The loop bench took 72 to 77 CPU and 58 to 60 wall minutes a corner (clean-clone CI run of 95941fe), twice the plan's 35 and 20. | About 90% of the settling run's CPU is device evaluation, and 502 of its 665 transistors were repeated units that the run holds alike: the DAC's units beyond the code's reach, the bias's unit devices and the proportional trim's units. | The loop bench merges each set of units that a run holds alike into one device of their summed fins (onadcclock/merge.py, exact for identical devices, tests/test_merge.py), in the settling run, the transistor runs and the ring and divider runs; the settling run's DAC keeps the 8 units each side of the preset as single units, and the run fails if its code leaves them. Over 50 cycles at tt the merged settling deck's phase errors agreed with the full deck's within 0.045 ps for 158 against 541 s of CPU (hand runs on the working tree over c541fb0, 2026-12-23). |
| loop | With the merged deck a 5 ps maximum step stopped with "Timestep too small" at ff at 2.07 ns (the sampler's first decision) and at tt at 334 ns; 4 ps stopped at ff at 2.07 ns and finished 200 cycles at tt and ss, where its phase errors agreed with 3 ps within 0.18 and 0.03 ps (hand runs on the working tree over c541fb0, 2026-12-23). | Not found. | The settling run keeps a 3 ps maximum step. |
| loop | With the DAC's single units cut from 16 to 8 each side of the preset, the ff settling run's operating point failed every fallback (direct, gmin stepping, source stepping, transient op), with a singular-matrix hint at an inner node of a sampler device; with 1 Tohm on every node it got through and then stopped with "Timestep too small" at 657 ns (loop bench by hand, 2026-12-23). | Not found. The same deck with 16 units each side had reached its operating point by source stepping. | A settling run whose operating point fails is repeated with rshunt = 1e12 on every node, and one that stops later is repeated at 2.5 ps; the bench prints the run that finished (settling_repeated). |
| loop | The settling run stopped with "Timestep too small" at 921 ns at tt (3 ps, trouble with node bt100#branch) and at 657 ns at ff (3 ps with 1 Tohm on every node, bt102#branch), each where the integrator toggled a code line below the preset (loop bench by hand, 2026-12-23). | Both stops named the behavioural source that held a code line below the preset for the operating point, but with that hold removed the tt run still stopped at 921.5 ns at 3 ps, naming the reference's source instead, so the named node was not the cause; the stop time repeats exactly in every run of the tt deck. It is a corner of the reference's PWL source: decks.pwl_clock prints its times with %.6e, which rounds them to 0.1 ps near 1 us, so a corner can fall on the run's 3 ps step grid within rounding. The CI run's tt deck with only those times printed to 1e-18 s ran all 370 cycles at 3 ps without a stop in 15 minutes wall (hand run of the deck of the clean-clone CI run of 4649eba, 2026-12-24, 01:13). | The hold is gone all the same (the DAC's units below the single-unit window are merged and on from time 0, so only the window's 8 lines below the preset follow the integrator's first output, 10 to 110 ps after time 0, about 1 fC short on Csecond), and the stopped run is repeated at 2.5 ps, where tt finishes (CI run of commit 4649eba). decks.pwl_clock and the lock-gear request print their times at 1e-12 relative precision since; the tt run then finished at 3 ps (loop bench by hand, 2026-12-24, 27.0 CPU and 16.3 wall minutes). |
| loop | With the segmented sink DAC the settling run's operating point at ff failed every fallback, with and without 1 Tohm on every node, and so did the merged transistor runs' first pass (loop bench by hand, 2026-12-24). | A sink whose switch is off at ff and -40 C leaves its drain to currents of femtoamperes (the same sweep points failed in the dac bench at ff and setting 7). Replacing the DAC by a current source let the settling deck's operating point converge. | 10 Gohm on every node (rshunt = 1e10) for the transistor runs and the settling run's retry, which got both through; in the dac bench 100 Gohm and reltol 1e-5. |
| loop | The tt calibration run was read as stopped at 4.329e-08 s of 4.329e-08 s, and the loop bench failed at tt (clean-clone CI run of f8fede5, 2026-12-24). | The transistor decks printed the stop time with %g, six digits, which put the run's end up to 50 fs before the fork time, beyond the check's 1e-6. The run itself had finished. | The settling and transistor decks print their stop time at 1e-12 relative precision. |
| loop | To cut the settling run's cost with the segmented DAC, its maximum step was raised: at ff it stopped with "Timestep too small" at 6.1 ns at 4 ps and at 386 ns at 3.5 ps (settling run alone by hand from the bench's own pre-stages, 2026-12-24, /tmp/work/steptest/run.py, not kept). | Not traced; the stops are not the reference's PWL corners, which are printed at full precision. | The maximum step stays 3 ps; the bench's cost is open in signoff/pending (loop_cost). |
| loop | With the segmented DAC the clean-clone CI run took 42.2 minutes wall and 257.2 CPU minutes on 8 cores (commit aad06b2), over CI's 40 and 200, and the loop bench 42 to 45 CPU minutes a corner against about 33 by hand. | The DAC's 32 fine units and the coarse window make 101 of the settling deck's 225 transistors, the dac bench runs four sweeps, the mismatch bench solves the full code at every seed and setting at tt, and beside the other benches every run is slower. | Not fixed; open in signoff/pending (loop_cost, ci_budget). |
| loop | The transistor runs' first pass stopped with "Timestep too small" at 5.5 ns at ff at 50 steps a ring cycle (signoff sim ... loop --corner ff on commit 7165c1b, 2026-12-24), while tt and ss finished. | As with the other benches' stops at steps of about 2.7 ps and over at ff. | Every transistor run is repeated once at 100 steps after a timestep stop, and the bench prints the steps that finished (transistor_steps). At tt the twins' figures at 50 and 100 steps agree (signoff/pending, loop_twin_step). |
| loop | With the proportional trim units on the DAC's sink gate, the settling run held 79 of the path's devices where it had held 24, and ran about a fifth slower. | merge.py joined every unit of a group through the group's shared drain into one component, and merges only alike components, so no unit of a group merged. | Units are joined only through nets that exactly two of their elements use, so the units of a group merge first and the group's drain joins its switch after. Every other block's merged netlist is unchanged, and the merged path's Ip at trim 22 agrees with the whole path's within 1e-6 at tt (hand operating point, 2026-12-24). |
| all | A printed DAC unit current was lost in the mismatch bench at tt in one working tree, depending on the folder path's length. | When each run's own CPU time was added, ngspice's stdout and stderr went to one file, and its notes on stderr, written at once, landed inside values that stdout still held in its buffer. | stdout and stderr go to files of their own and are joined stdout first, as before. A test prints values around an analysis. |
| loop | In the clean-clone CI run of commit 0cbdb78 the ff settling run's DAC code stayed at 1200 from the lock gear's entry to the end, the proportional path alone held the phase 347 ps off the lock point with 0.11 ps of spread, and the bench called it locked. | The lock gear's request, a 20 ps ramp half a period after a reference edge, falls on an fb edge in lock. At ff it crossed the bridge's unknown band (0.45 to 0.55 of the supply) at the fb edge at 703.65 ns, the integrator took fine as unknown, its pending and locking flags went unknown, and at the next turning point (779.60 ns) so did its accumulator, which froze the code lines. Found by rerunning the deck to 830 ns with the integrator printing its state at every fb edge (2026-12-24). An earlier reading of the same deck, which put the loss at 735.64 ns with every input at a rail and blamed the co-simulation, was wrong: it read the bridged lines, not the integrator's state. The bench held only the spread in the lock gear's window. | Lock also needs the lock gear's mean within 20 ps of the lock point. The request reaches the integrator through a flop on fb, 10 ps after its edge, as from the lock detector's flop, and the bridges into the integrator have one threshold at half the supply, so no input is ever unknown. With the single threshold alone the same ff deck locked (spread 5.5 ps, lock gear 1.3 ps from the lock point). |
| loop | To cut the settling run's cost its maximum step was raised again. With 0.01 fF on every node, 6 ps stopped with "Timestep too small" at tt at 14.13 ns, with trap, gear, bridge delays of 5 ps and with the integrator's clock held; 0.1 fF on the sampler's nodes alone got it past 30 ns, on any other block's did not. At ff 6 ps stopped at 2.07 ns at the reference driver's middle node with no XSPICE element in the deck, and with 0.1 and 0.2 fF on every node at 5.96 and 6.11 ns; 4.5 ps with 0.1 fF stopped at 187.9 ns at the behavioural fb source, 4.5 ps with 0.03 fF at 14.16 ns, and 4 ps with 0.1 fF finished (settling decks of the bench's ff and tt runs by hand, 2026-12-24). | The sampler's regenerating nodes and the fast inverters at ff carry no junction capacitance in the kit's cards, so they are stiff against a step of a few gate delays. | With 0.1 fF on every node a 6 ps step finished at tt in 12.7 CPU minutes against 24.5 at 3 ps with 0.01 fF, with the same figures as 3 ps and 0.1 fF (systematic error 3.296 ps at both, spread 6.1 ps), while the shunt itself moved the lock point by +1.09 ps. At ss 6 ps with 0.1 fF gave a systematic error of 4.136 ps in 11.4 CPU minutes, against 3.050 ps in 24.3 at 3 ps with 0.01 fF (signoff sim ... loop --corner ss on commit 3e75e9f and its settling deck by hand). At ff 4 ps with 0.1 fF locked with a systematic error of 0.577 against 0.736 ps at 3 ps with 0.01 fF, a spread of 13.1 against 5.5 ps, in 18.2 against 23.6 CPU minutes (signoff sim ... loop --corner ff on commits 5cbce3f and 3e75e9f). The settling run starts at 6 ps with 0.1 fF, goes to 4 ps with the same shunt, then 3 ps with 0.01 fF and 2.5 ps after timestep stops, and is held against a decision point found with the shunt of the run that finished. |
| divider | At ff the 7.5 GHz point still stopped with "Timestep too small" on a 4.44 ps step, at the bench's driver node phase2n, with xmu = 0.3, with reltol = 1e-4 and vntol = 1e-7, with abstol = 1e-9, with itl4 = 100, and with the phase sources' rails moved 0.2 or 2 mV beyond the supply (hand runs restarted from the seed's state, 2026-12-24). | Not found. abstol and itl4 left the stop at the same time and node, so it is not a convergence tolerance; the other changes moved it to phase1n or the prescaler's clock node. The step that stops follows the corner's gate delay, not the ring period: at tt points on steps over 5 ps stopped and none at 4.4 ps, at ff over 3 ps. | The divider bench caps its step at 4.4 ps at tt and 2.9 ps at ff instead of starting the slow points at ff, and those at tt after a stop, on 2.5 ps. |
| loop, model | The loop model ran 15 to 19 ps ahead of the settling run through the phase step at tt (phase_step_error_pct 12.2, frequency_step_error_pct 58.6 in `signoff sim ... loop --corner tt` on the working tree of 2026-12-25). | The settling run's code lines stood at 0 V through the operating point, because d_cosim's outputs first change 10 ps after time 0. The sinks that the preset turns on then drew their source nodes' charge from the middle node, 0.42 mV there, and the ring fell 19 ps behind within 16 ns (settling deck by hand to 16 ns, with and without the hold). | Each bridged line is held at the preset's level until 0.2 ns and then follows its bridge (preset_holds in benches/loop.py). The same deck to 340 ns then agreed with the model within 5.6% on the phase step. |
| loop, model | With the start mended, the model still sat 2 DAC codes below the settling run in lock, and its frequency-step response was 51% off. | The model took Ip up and down from operating points: 4.766 and 4.680 uA at trim 22, a pull of 2.4 MHz at a duty of one half. Switched at 250 MHz the mean current at one half is 22 to 25 nA, not 43 nA, so the settling run's ring ran about 1.4 MHz slower than the model at the same code and duty (proportional block with the DAC and bias, duties 0.45, 0.5 and 0.55, by hand). | The loop bench measures the proportional path under switching (duty steps of 0.05 about one half at 250 MHz, merged blocks, 5 CPU seconds) and gives the model those up and down currents. The 340 ns deck then agreed within 3.5% on the phase step and 22% on the frequency step. |
| model | The model bench's divider run at 50 steps a ring cycle stopped with "Timestep too small" at nbias at ff, 1.28 ns into the run (`signoff sim ... model --corner ff`, 2026-12-25). | At ff a step above about 2 ps stops there, as in the osc bench's ring runs; 50 steps of a 7.5 GHz cycle are 2.7 ps. | The bench times the divider at 100 steps a ring cycle, as the loop bench does. |
| loop, model | With the switched currents, the model and the settling run took different decisions at the limit cycle's turning points, and the lock point differed by 3.3 ps (frequency_step_error_pct 22.0 at tt). | The model sampled with the detector bench's decision point, 1.40 ps at tt, found with transistor dividers. With the settling run's behavioural mid edge its sampler took offsets up to 3.206 ps as early and from 3.309 ps as late. | The loop bench gives the model the settling run's own sampler threshold, bracketed by its decisions (3.26, 5.12 and 2.04 ps at tt, ss and ff in the CI run of commit 5d706cb). The decisions then agree at every cycle up to 12 cycles after the frequency step, and frequency_step_error_pct reads 20.22, 4.02 and 11.47%. The miss at tt is left open (signoff/pending, frequency_step_agreement): there one decision at a turning point differs, from 1.7 ps of phase built up by about 0.25 MHz of ring frequency. |
| model | With every parameter taken as the settling run sees it, the model's fb period was still 0.23 ps longer than the run's while the code rose and 0.1 to 0.4 ps shorter while it fell (loop bench at tt, CI run of commit 5d706cb), which leaves frequency_step_error_pct at 20.22% at tt. | Not found. The DAC's sink switches inject -0.055 fC into the middle node for each fine line turned off (a step of 8 fine codes into the filter and the control stand-in, by hand at tt, 2026-12-25), about 0.4 ps of phase a line, which the model leaves out, but that would slow the run while the code rises, against the sign seen. No coarse transfer falls in those cycles. | Open (signoff/pending, frequency_step_agreement). |
| model, jitter | The integrated jitter at N = 30 came out 20.18, 17.12 and 21.09 ps at tt, ss and ff against the 5 ps of the specification (model bench, clean-clone CI run of commit f98b634, an estimate on the kit's default noise coefficients). | The control path sets it. At tt the bias's devices, through nbias and the standing chain's mirror ratio, give 17.8 ps (77.5% of the power), the standing chain 6.9 ps (11.7%) and the control diode, mirror and PMOS reference 5.8 ps (8.2%); the ring's own devices give 2.6 ps white and 0.3 ps flicker. The standing current is 21 F/D times the bias unit, so the bias's current noise reaches the ring multiplied, and it enters ctrl unfiltered (Design review, E9). | Open (signoff/pending, jitter). The mend of the control path (a filter on nbias and on the standing units' gate, longer and lower-gm devices) is the control path's work, with the jitter rerun after it. |
| model, jitter | The ring's sensitivity from charge kicks was 10% off linear at twice the kick's charge at phase1 just after its falling edge, while a kick of zero charge still moved the edges by up to 14 fs just after the rising edge (6% of the response at 0.1 fC), so no charge met both checks. | The zero-charge error comes from the kick's PWL corners breaking up the step at 200 steps a cycle, and depends on the kick's phase alone. The first comparison of double and half charge set kicks apart in the cycle by the ring's slow drift over the run. | Zero-charge kicks beside the others are taken off every response, and the double and half kicks follow the nominal one at the same fraction. The largest departure from linear is then 6.3% at tt, band 31 (hand run of onadcclock/isf.py, 2026-12-25). |
| model, jitter | Kicking the nine ring nodes of a band took 900 to 980 CPU seconds at tt (24 kicks a node, a linearity run beside it), against the jitter runs' line of 8 CPU minutes over three corners. | Each kick needs four cycles to settle and be fitted, at 0.55 CPU seconds a cycle at 200 steps a cycle. | The first stage's three nodes are kicked, 12 kicks each, and the other stages' functions are the same a third of a cycle on, which a nine-node run at band 31 and tt showed within 2.5% for the phases and 5% for top and foot. The kicked run takes about 145 CPU seconds a corner. |
