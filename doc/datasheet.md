# onadcclock datasheet

onadcclock synthesises the sampling clock of a time-interleaved ADC from a 250 MHz reference. Every figure here names the run that made it and says whether it comes from the schematic (transistor netlists with 0.15 fF wire load on every net, no layout) or the model. The loop model is not built yet, so no figure comes from it. Unless a row says otherwise, figures are from the `signoff run` of this version on a clean clone (.ci/run, 2026-12-23, on commit a7e1cb3, whose blocks, logic and benches are those of this version), called "CI run" below.

## Frequency plan

| Quantity | Value |
|---|---|
| Reference | 250 MHz, period 4 ns |
| Divide ratio | N = 2M, M = 8 to 15 (code M - 8 on m2..m0) |
| Output | 4.0 to 7.5 GHz in 500 MHz steps |
| Coarse trim | 8 settings of the standing current, 0.321 to 1.071 times 21 bias units (ratio 3.33), chosen at start-up from the lowest setting upward (doc/trim.md) |
| Bands | 32, band code 0 to 31, frequency rises with the code |
| Ring range at tt in the chosen setting | 2.26 to 7.80 GHz (setting 3, osc bench, CI run) |
| Integral DAC | segmented, 91 coarse and 32 fine NMOS sink units on the filter's middle node, a fine unit 1/16 of a coarse one; code = 16 coarse + fine, 0 to 1488; the sinks span 3.875 standing units (17.3% of the control current at code 0, settings 0 to 3) |
| Mid-period edge | M ring periods after the feedback edge, both retimed on the same rising edge of phase2 |

## Bias (hand runs outside CI, schematic)

The constant-gm bias is built of repeated unit devices, with a drain equaliser that holds the multipliers' drain at nbias. Each row is from the bias's own operating point and a start-up sweep of 40 mismatch seeds (15 mV on every device, 1 ns supply ramp). Every seed started at every corner and crossing, and at tt also with a 1 us ramp. These rows were first recorded with commit ebe7e4c; the script that ran them is not in the repository and its commands were not kept, so the run cannot be named beyond that, and the start-up sweep (a transient over 40 seeds) was not rerun for this version.

| Corner | Unit current (uA) | Across the resistor (mV) | Unit current against supply (%/V) | Sigma over 40 seeds |
|---|---|---|---|---|
| tt | 9.32 | 251 | 0.2 | 13.3% |
| ss | 10.24 | 341 | 7.9 | 14.5% |
| ff | 9.17 | 195 | 0.0 | 17.6% |
| slow-cold | 6.25 | 203 | 0.1 | 16.6% |
| fast-hot | 15.05 | 332 | 3.2 | 13.6% |
| ss models, 125 C, passives -20% | 15.88 | 400 | 240 | 6.0% |
| ff models, -40 C, passives +20% | 5.41 | 171 | 0.0 | 20.6% |

At ss with passives -20% the feed mirror runs out of headroom at 0.665 V and the equaliser cannot hold its drain, so the unit current moves 240 %/V there.

## Ports of the loop (pll)

| Port | Direction | Function |
|---|---|---|
| vdd, vss | supply | 0.7 V ±5% |
| ref | in | 250 MHz reference |
| band0..band4 | in | band code |
| coarse0..coarse2 | in | coarse-trim setting, 0 is the lowest current |
| m0..m2 | in | divide code, M = 8 + code |
| enable | in | proportional path on |
| trim0..trim5 | in | proportional current |
| c0..c90 | in | coarse sink enables of the integral DAC, from the integrator; c(i) is set when the coarse code is i or less |
| f0..f31 | in | fine sink enables, from the integrator; f(j) is set when the fine code is j or less |
| early, earlyb | out | sampler decision to the integrator |
| fb, mid | out | feedback and mid-period edges |
| ctrl | analog | ring control node |
| clk_out | out | sampling clock into 20 fF |

The band, coarse-trim, trim and divide codes are set by the testbench for now. The register block that will hold them is not built yet, so there is no register map.

## Start-up

The sequencer is not built yet. The rule it will follow is in doc/trim.md: the coarse trim is chosen first, counting band 31 at full code from setting 0 upward until it reaches 7.604 GHz, and band 0 at code 0 must then lie at or below 3.931 GHz. The band is then the one whose mid-code frequency lies nearest N times the reference. The loop bench follows the same rules with its own ring runs.

## Tuning (osc bench, schematic, CI run of commit 4649eba)

Each corner's setting is the one the coarse-trim rule chooses there. The crossings are measured inside the ss and ff runs.

| Corner | Setting | Band 0 at code 0 (GHz) | Band 31 at full code (GHz) | Worst overlap of adjacent bands | DAC step at band 31 (MHz) |
|---|---|---|---|---|---|
| tt | 3 | 2.263 | 7.803 | 76.0% | 12.19 |
| ss | 3 | 2.167 | 7.734 | 72.3% | 10.65 |
| ff | 3 | 2.490 | 7.812 | 79.8% | 13.02 |
| slow-cold (ss models, -40 C, 0.665 V, passives +20%), in the ss run | 6 | 2.268 | 8.227 | 69.2% | 10.60 |
| ss models, 125 C, 0.665 V, passives -20%, in the ss run | 0 | 2.701 | 8.800 | 75.6% | 12.72 |
| fast-hot (ff models, 125 C, 0.665 V, passives -20%), in the ff run | 0 | 2.663 | 8.280 | 80.8% | 14.12 |
| ff models, -40 C, 0.735 V, passives +20%, in the ff run | 7 | 2.132 | 7.483 | 76.5% | 12.17 |

At every corner and crossing but one, the chosen setting covers 4.0 to 7.5 GHz with the search's margins, and the highest frequency the search visits stays below 9.5 GHz. With ff models at -40 C and passives +20% no setting reaches 7.604 GHz, and setting 7 stops at 7.483 GHz, because the bias's unit current there is 5.4 uA (open in signoff/pending). The DAC's step at band 31 misses the 4 MHz of the plan everywhere (open, see doc/trim.md). The units' headroom at full code and setting 7 is 155.7 mV at slow-cold and -9.7 mV at ss with passives -20%, where the search chooses setting 0, so that setting is never reached there without a trim step in lock.

| Figure | tt | ss | ff | Row |
|---|---|---|---|---|
| Drift of band 31 from 20 to 40 ns (LSB) | 0.021 | 0.022 | 0.012 | 0.1 or less |
| Supply pushing at band 31 (MHz/mV) | -6.88 | -0.77 | -10.12 | |
| Sideband from 1 mV of 250 MHz supply ripple (dBc) | -37.2 | -56.3 | -33.9 | -41 or less |
| DAC unit headroom at full code, setting 7 (mV) | 154.4 | 34.2 | 248.1 | 0 or more at ss and slow-cold |

![tuning](tuning.png)

The plot is made by doc/plots.py (`python3 doc/plots.py --runs FOLDER`) from the osc bench's table at tt in the CI run.

The ring runs merge the bias's and the DAC's alike units, whose code and coarse lines a run holds, into one device a set (onadcclock/merge.py). At tt, setting 3, band 31 and code 64, a merged and an unmerged ring run read 7.04957 and 7.04943 GHz at 0.7 V, 7.01567 and 7.01556 GHz at +5 mV and 7.08444 and 7.08286 GHz at -5 mV, so the pushing read -6.877 against -6.730 MHz/mV: a difference of two frequencies, each within 2.2e-4 of the unmerged run's. The three merged runs took 16.0 s of ngspice analysis against 24.9 s (hand runs on the working tree over commit c541fb0, 2026-12-23, /tmp/work/push.py, not kept). The drain headroom is taken from an unmerged operating point, in which every unit is its own device.

## DAC (dac bench, schematic, CI run)

Every code through Rsecond into the ring's control devices, at the tt setting (3) and the highest (7).

| Corner | LSB at setting 3 (nA) | Full scale at setting 3 (uA) | Smallest step (LSB) | Largest step (LSB) | Unit headroom, setting 3 / 7 (mV) |
|---|---|---|---|---|---|
| tt | 220 | 28.0 | 0.986 | 1.013 | 238 / 154 |
| ss | 239 | 30.3 | 0.964 | 1.028 | 141 / 34 |
| ff | 221 | 28.1 | 0.990 | 1.010 | 312 / 248 |

By hand at the crossings (dac bench run outside CI on commit c505171, `ONADCCLOCK_CORNER=NAME python3 benches/dac.py`, 2026-12-23):

| Crossing | Smallest step (LSB) | Unit headroom, setting 3 / 7 (mV) |
|---|---|---|
| slow-cold | 0.988 | 224 / 156 |
| ss models, 125 C, 0.665 V, passives -20% | 0.943 | 100 / -9.7 (the search chooses setting 0 there) |
| fast-hot | 0.970 | 169 / 68 |
| ff models, -40 C, 0.735 V, passives +20% | 0.991 | 342 / 289 |

## Divider (divider bench, schematic, CI run)

The prescaler is clocked from phase1 and the divider from phase2, two thirds of a ring period later, as in the ring. Every M from 8 to 15 runs at its own frequency and at 11.5 GHz, with more points for M = 14 and 15.

| Corner | Points | Failures | Smallest setup or hold margin (ps) | Where |
|---|---|---|---|---|
| tt | 20 | 0 | 31.7 | M = 11 at 11.5 GHz |
| ss | 20 | 0 | 30.6 | M = 8 at 11.5 GHz |
| ff | 20 | 0 | 31.9 | M = 11 at 11.5 GHz |

By hand at the crossings (divider bench run outside CI from a working tree of 2026-12-22, 23:15, before commit dbcb237, with no recorded command; the divider bench and its blocks are unchanged since dbcb237, and the run was not repeated): smallest margin 30.7 ps at slow-cold and 32.9 ps at fast-hot, no failure.

## Detector and sampler (detector bench, schematic, CI run)

The decision point is the reference edge minus the feedback edge minus M ring periods at the detector's inputs at which the sampler's decision flips, found by bisection to 0.1 ps, with the real divider's retiming flops and the proportional path's switches as the load on q and qb.

| Corner | Decision point (ps) | Set pulse (ps) | Reset pulse (ps) | Sampler decision near the point (ps) |
|---|---|---|---|---|
| tt | 0.57 | 43.1 | 43.3 | 39.3 |
| ss | 0.50 | 59.0 | 59.3 | 55.5 |
| ff | 0.16 | 33.1 | 33.1 | 27.1 |

By hand at the crossings (detector bench run outside CI on commit c505171, `ONADCCLOCK_CORNER=NAME python3 benches/detector.py`, 2026-12-23); every figure lies inside the rows' limits. The two passives crossings differ from ss and ff only in their resistors and capacitors, of which the detector bench holds none but wire loads, so their figures repeat the corners' (the sampler's closest probe aside):

| Crossing | Decision point (ps) | Set pulse (ps) | Reset pulse (ps) | Sampler decision near the point (ps) |
|---|---|---|---|---|
| slow-cold | 1.08 | 46.8 | 46.8 | 43.6 |
| ss models, 125 C, 0.665 V, passives -20% | 0.31 | 59.0 | 59.3 | 57.4 |
| fast-hot | 0.17 | 44.6 | 44.8 | 45.0 |
| ff models, -40 C, 0.735 V, passives +20% | 0.16 | 33.1 | 33.1 | 27.1 |

## Mismatch (mismatch bench, schematic, CI run)

Thirty fixed seeds with 15 mV of delvtrand on every device of the detector, the sampler and its clock path, the retiming flops, the DAC, the bias, the standing chain and the ring's mirrors. Each seed's bias and DAC decks start from the nominal deck's solution at the same setting.

| Corner | 3 sigma of the decision point (ps) | Seeds with a decision point | Smallest DAC step (LSB) | Bias start failures | Range failures with the chosen trim |
|---|---|---|---|---|---|
| tt | 4.325 | 30 of 30 | 0.1144 (seed 30, code 5) | 0 (worst seed 27, 225 mV across the resistor) | 0 (worst seed 27 at setting 5, 0.69% margin) |
| ss | 5.904 | 30 of 30 | 0.2405 (seed 30, code 5) | | |
| ff | 2.970 | 30 of 30 | 0.0515 (seed 30, code 5; open) | | |

At ff, unit 5 of seed 30 drew -70.3 mV on its source, and the units run near weak inversion, so it keeps only 5% of its current. Two fingers a unit gave 0.1757 LSB by hand (a generator that was never committed, with no recorded command, not rerun), but cost 37 to 71% more time in every deck holding the DAC, and their re-drawn offsets put 2 seeds out of range at tt through the single-device copies of the DAC and the ring (doc/failures.md), so the DAC keeps one device a unit for now.

## Integrator

| Parameter | Value |
|---|---|
| Clock | fb, once a reference period |
| Accumulator | 11 integer and 10 fraction bits in fine LSBs, saturating at codes 0 and 1488 |
| Acquiring gear | 1/2 fine LSB (1/32 of a coarse unit) a cycle |
| Lock gear | entered at the acquiring step, divided by 4 after each balanced stretch of 64 cycles (16 to 48 early), down to the lock step |
| Lock step | 1/1024 fine LSB (1/16384 of a coarse unit) a cycle, from the loop's analysis (integral zero at a quarter of the crossover or lower at 1 ps of jitter; Integrator, under Lock step) |
| Entry to the lock gear | asked for during an acquiring limit cycle whose last swing lies within 2 coarse units, at the next turning point (a change of decision), to the middle of the swing that ends there; with no turning point within 64 cycles, where the accumulator stands |
| Output | first-order delta-sigma of the code in fine LSBs; the coarse code moves by one unit only when the fine code would pass 0 or 32, and the fine code moves back by 16 |

## Loop (loop bench, split form, schematic)

The loop bench runs in CI at tt, ss and ff from signoff/onadcclock.toml. Its settling run uses a behavioural ring and dividers fitted at the corner, with the detector, sampler, proportional path, filter, DAC and bias as transistors and the integrator in Icarus through d_cosim. Each set of units that the run holds alike is merged into one device of their summed fins (onadcclock/merge.py): the bias's and the proportional trim's parallel units, and the DAC's coarse sinks below and above the 3 coarse units each side of the coarse preset, which stay single with every fine sink; the run fails if its coarse code leaves them. The ring is fitted from the osc bench's ring runs at codes 0, 372, 744, 1116 and 1488 of the chosen setting and band, each against the current the DAC gives at that code into a stand-in of the ring's control devices. The run starts from the coarse preset with the fine code at 16, the DAC's merged sinks at their levels from time 0 (the single ones from the integrator's first output, 10 to 110 ps after time 0), the detector's and sampler's latches at a rail, 150 ps off the lock point. It steps the reference by 500 ppm at cycle 40, asks for the lock gear half a period after cycle 175, as the lock detector does when it declares lock, and ends at cycle 370, with a 0.01 fF shunt on every node and a 3 ps maximum step. From cycle 50 on, lock needs two windows of whole limit cycles in a row in the acquiring gear, which lasts until the integrator's entry at the next turn of its decision, each at least 32 cycles long and counting N within one with an early share of 25 to 75%, and then, from the lock gear's second stage (128 cycles after the entry) to the run's end, at least 32 cycles counting N within one with a phase error spread of 20 ps or less; each window holds the stepped frequency within 1e-4. The lock point is the mean phase error over the two acquiring windows. The acquiring limit cycle alone spans 33 to 38 ps, which is why the spread is held in the lock gear (Integrator, Acquiring limit cycle).

The transistor runs hold every block as transistors with the DAC at the fitted code + 1/2, one fine unit toggled on every fb edge, and run beside the settling run. Their alike units whose lines the run holds are merged as in the settling run, and they carry 10 Gohm on every node, without which the merged loop's operating point failed at ff. A first pass without a reference gives the ring's frequency and where mid falls. A calibration run of 10 cycles, its reference at that frequency plus the proportional path's pull from its up and down currents and placed 10 ps late of mid, closes the proportional path at its first edge and keeps every node. A plain twin and a twin nudged 100 ps early at their fourth edge both start from its state 0.75 of a period after its last edge. Their reference runs at the frequency that holds it 10 ps after mid (the calibration run's last four cycles moved by the proportional gain), so they start in lock and the start transient stays in the calibration run.

The figures below are from the clean-clone CI run of commit 4649eba (2026-12-24, `.ci/run` with HOME unset), which equal the hand runs of `signoff sim signoff/onadcclock.toml loop --corner C --out FOLDER` on the same tree (2026-12-23, the three corners side by side). Schematic throughout.

| Figure | tt | ss | ff | Row |
|---|---|---|---|---|
| Coarse setting, band, preset code, proportional trim | 3, 31, 101, 8 | 3, 31, 104, 11 | 3, 31, 103, 7 | |
| Maximum step of the settling run that finished | 2.5 ps (3 ps stopped at 921.5 ns) | 3 ps | 3 ps | |
| Acquiring windows (cycles of the settling run) | 56 to 102, 102 to 148 | 57 to 113, 113 to 167 | 53 to 99, 99 to 140 | two |
| Early share in the two acquiring windows | 0.50, 0.50 | 0.52, 0.50 | 0.54, 0.49 | 0.25 to 0.75 |
| Phase error spread over the acquiring windows (ps) | 30.8 | 38.4 | 33.2 | |
| Entry to the lock gear (cycle), window from its stage 2 | 194, 324 to 369 | 195, 325 to 369 | 181, 311 to 369 | |
| Phase error spread in the lock gear's window (ps) | 6.32 | 11.21 | 7.23 | 20 or less |
| Early share and mean phase error in the lock gear's window | 0.73, 0.59 ps | 0.36, 5.00 ps | 0.79, -0.52 ps | |
| Systematic phase error, over the acquiring windows (ps) | 2.59 | 3.00 | 0.16 | 15 or less |
| Lock point against the detector bench's decision point (ps) | 2.02 | 2.50 | 0.00 | 3 or less (own row) |
| Twins: count of ring cycles a feedback period | 30 in every period | 30 in every period | 30 in every period | 30 |
| Twins: \|duty - 0.5\| at the start | 0.0019 | 0.0011 | 0.0023 | 0.0125 or less (own row) |
| Twins: duty step from a 100 ps nudge, against 0.025 | 1.00 | 1.01 | 0.99 | 0.8 to 1.2 (own row) |
| Twins: correction against the filter model | 1.10 (7.68 MHz) | 1.07 (5.47 MHz) | 1.08 (9.64 MHz) | 0.7 to 1.3 (own row) |
| Twins: decision late in the plain twin and early in the nudged one after the nudge | yes | yes | yes | yes (own row) |
| Locked (all of the above) | yes | yes | yes | lock |
| Reference spur, plain twin (dBc) | -46.34 | -53.00 | -38.54 | -35 or less |
| Reference spur, hand estimate from the netlists (dBc) | -46.7 | -50.7 | -40.6 | |
| Largest other sideband, DAC at code + 1/2 (dBc) | -43.70 | -48.24 | -39.88 | -45 or less (own row) |
| DAC tone at a fraction of one half, hand estimate (dBc) | -45.9 | -49.5 | -42.4 | |
| Power in lock at 7.5 GHz, buffer and 20 fF load included, logic excluded (mW) | 0.947 | 0.916 | 1.042 | 16 or less at tt |
| CPU and wall minutes of the bench in the CI run (by hand, the three corners side by side) | 38.3 and 34.5 (38.4 and 35.2) | 25.9 and 23.3 (24.5 and 15.5) | 27.7 and 23.4 (26.7 and 15.6) | 35 and 20 (plan) |

The hand estimates are those of Design review of the architecture (Review of the corners work, E7), from Ip, the ring's gain and the filter's exact transfer. With the twins started in lock, the bench's spur lies within 2.1 dB of them at every corner and the sideband within 2.5 dB. The twins toggle exactly one unit, on every fb edge (the DAC's other lines are held by sources and merged), so the tone is that of one step of the modulator.

![lock](lock.png)

The plot is made by doc/plots.py (`python3 doc/plots.py --runs FOLDER --loop FOLDER`) from the hand run at tt above, on the tree of commit 4649eba; the shaded spans are the two acquiring windows and the lock gear's window, and the dashed line the entry to the lock gear.

Every loop row is met at every corner but the DAC's sideband at tt and ff, because the step that the modulator toggles at band 31 is 12.2 and 13.0 MHz (see Coarse trim, band choice and integral DAC); the segmented DAC that would cut it is not built yet. At tt the settling run stops at 921.5 ns at 3 ps in every run of this deck (cause not found) and finishes at 2.5 ps, which takes tt over the plan's 35 CPU and 20 wall minutes; in CI, beside the other benches, ss and ff take 23 minutes wall. Both are open in signoff/pending. The whole CI run took 36.0 minutes wall and 160.1 CPU minutes on 8 cores.

## Power

The plain transistor twin draws 0.947 mW at tt, 0.916 mW at ss and 1.042 mW at ff at 7.5 GHz in lock, counting N in every period, the output buffer and its 20 fF load included (loop bench, schematic, CI run of commit 4649eba above). The divider bench prints the divider's power at each point: 44.3 uW (tt), 40.2 uW (ss) and 51.5 uW (ff) at M = 15 and 7.5 GHz (CI run).

The logic's power comes from the flow, which is not built yet.

## Jitter, spur and area

Jitter is a model row and is not estimated yet. The DAC's delta-sigma share is estimated by hand in Coarse trim, band choice and integral DAC (0.58 to 0.95 ps for a second-order modulator at the CI run's largest step share, above the 0.6 ps of the budget except with passives +20%). Area is not estimated yet, since nothing is drawn.

## Wire load

The study with every wire load doubled has not been run yet.
