# onadcclock datasheet

onadcclock synthesises the sampling clock of a time-interleaved ADC from a 250 MHz reference. Every figure here names the run that made it and says whether it comes from the schematic (transistor netlists with 0.15 fF wire load on every net, no layout) or the model. The loop model is not built yet, so no figure comes from it. Unless a row says otherwise, figures are from the `signoff run` of this version on a clean clone (.ci/run, 2026-12-23, on commit 8c320bb, whose blocks and benches are those of this version), called "CI run" below.

## Frequency plan

| Quantity | Value |
|---|---|
| Reference | 250 MHz, period 4 ns |
| Divide ratio | N = 2M, M = 8 to 15 (code M - 8 on m2..m0) |
| Output | 4.0 to 7.5 GHz in 500 MHz steps |
| Coarse trim | 8 settings of the standing current, 0.321 to 1.071 times 21 bias units (ratio 3.33), chosen at start-up from the lowest setting upward (doc/trim.md) |
| Bands | 32, band code 0 to 31, frequency rises with the code |
| Ring range at tt in the chosen setting | 2.26 to 7.80 GHz (setting 3, osc bench, CI run) |
| Integral DAC | 127 unary units into the filter's middle node, full scale 25.2% of the standing current at every setting |
| Mid-period edge | M ring periods after the feedback edge, both retimed on the same rising edge of phase2 |

## Bias (hand runs outside CI, schematic)

The constant-gm bias is built of repeated unit devices, with a drain equaliser that holds the multipliers' drain at nbias. Each row is from the bias's own operating point and a start-up sweep of 40 mismatch seeds (15 mV on every device, 1 ns supply ramp). Every seed started at every corner and crossing, and at tt also with a 1 us ramp.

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
| t0..t126 | in | thermometer code of the integral DAC, from the integrator |
| early, earlyb | out | sampler decision to the integrator |
| fb, mid | out | feedback and mid-period edges |
| ctrl | analog | ring control node |
| clk_out | out | sampling clock into 20 fF |

The band, coarse-trim, trim and divide codes are set by the testbench for now. The register block that will hold them is not built yet, so there is no register map.

## Start-up

The sequencer is not built yet. The rule it will follow is in doc/trim.md: the coarse trim is chosen first, counting band 31 at full code from setting 0 upward until it reaches 7.604 GHz, and band 0 at code 0 must then lie at or below 3.931 GHz. The band is then the one whose mid-code frequency lies nearest N times the reference. The loop bench follows the same rules with its own ring runs.

## Tuning (osc bench, schematic, CI run)

Each corner's setting is the one the coarse-trim rule chooses there. The crossings are measured inside the ss and ff runs.

| Corner | Setting | Band 0 at code 0 (GHz) | Band 31 at full code (GHz) | Worst overlap of adjacent bands | DAC step at band 31 (MHz) |
|---|---|---|---|---|---|
| tt | 3 | 2.263 | 7.803 | 76.0% | 12.19 |
| ss | 3 | 2.167 | 7.734 | 72.3% | 10.65 |
| ff | 3 | 2.490 | 7.812 | 79.8% | 13.02 |
| slow-cold (ss models, -40 C, 0.665 V, passives +20%), in the ss run | 6 | 2.268 | 8.227 | 69.2% | 10.60 |
| ss models, 125 C, 0.665 V, passives -20%, in the ss run | 0 | 2.701 | 8.800 | 75.6% | 12.72 |
| fast-hot (ff models, 125 C, 0.665 V, passives -20%), in the ff run | 0 | 2.663 | 8.279 | 80.8% | 14.12 |
| ff models, -40 C, 0.735 V, passives +20%, in the ff run | 7 | 2.132 | 7.483 | 76.5% | 12.18 |

At every corner and crossing but one, the chosen setting covers 4.0 to 7.5 GHz with the search's margins, and the highest frequency the search visits stays below 9.5 GHz. With ff models at -40 C and passives +20% no setting reaches 7.604 GHz, and setting 7 stops at 7.483 GHz, because the bias's unit current there is 5.4 uA (open in signoff/pending). The DAC's step at band 31 misses the 4 MHz of the plan everywhere (open, see doc/trim.md). The units' headroom at full code and setting 7 is 155.7 mV at slow-cold and -9.7 mV at ss with passives -20%, where the search chooses setting 0, so that setting is never reached there without a trim step in lock.

| Figure | tt | ss | ff | Row |
|---|---|---|---|---|
| Drift of band 31 from 20 to 40 ns (LSB) | 0.021 | 0.022 | 0.005 | 0.1 or less |
| Supply pushing at band 31 (MHz/mV) | -6.73 | -0.77 | -10.12 | |
| Sideband from 1 mV of 250 MHz supply ripple (dBc) | -37.4 | -56.3 | -33.9 | -41 or less |
| DAC unit headroom at full code, setting 7 (mV) | 154.4 | 34.2 | 248.1 | 0 or more at ss and slow-cold |

![tuning](tuning.png)

The plot is made by doc/plots.py (`python3 doc/plots.py --runs FOLDER`) from the osc bench's table at tt in the CI run.

## DAC (dac bench, schematic, CI run)

Every code through Rsecond into the ring's control devices, at the tt setting (3) and the highest (7).

| Corner | LSB at setting 3 (nA) | Full scale at setting 3 (uA) | Smallest step (LSB) | Largest step (LSB) | Unit headroom, setting 3 / 7 (mV) |
|---|---|---|---|---|---|
| tt | 220 | 28.0 | 0.986 | 1.013 | 238 / 154 |
| ss | 239 | 30.3 | 0.964 | 1.028 | 141 / 34 |
| ff | 221 | 28.1 | 0.991 | 1.010 | 312 / 248 |

## Divider (divider bench, schematic, CI run)

The prescaler is clocked from phase1 and the divider from phase2, two thirds of a ring period later, as in the ring. Every M from 8 to 15 runs at its own frequency and at 11.5 GHz, with more points for M = 14 and 15.

| Corner | Points | Failures | Smallest setup or hold margin (ps) | Where |
|---|---|---|---|---|
| tt | 20 | 0 | 31.7 | M = 11 at 11.5 GHz |
| ss | 20 | 0 | 30.6 | M = 8 at 11.5 GHz |
| ff | 20 | 0 | 31.9 | M = 11 at 11.5 GHz |

By hand at the crossings (divider bench run outside CI, the version of 23:15): smallest margin 30.7 ps at slow-cold and 32.9 ps at fast-hot, no failure.

## Detector and sampler (detector bench, schematic, CI run)

The decision point is the reference edge minus the feedback edge minus M ring periods at the detector's inputs at which the sampler's decision flips, found by bisection to 0.1 ps, with the real divider's retiming flops and the proportional path's switches as the load on q and qb.

| Corner | Decision point (ps) | Set pulse (ps) | Reset pulse (ps) | Sampler decision near the point (ps) |
|---|---|---|---|---|
| tt | 0.57 | 43.1 | 43.3 | 39.3 |
| ss | 0.50 | 59.0 | 59.3 | 55.5 |
| ff | 0.16 | 33.1 | 33.1 | 27.1 |

Over 30 mismatch seeds (15 mV on every device of the decision path), a hand run of the mismatch bench's decision-point search alone gave 3 sigma of 4.33 ps at tt and 5.90 ps at ss, every seed with a decision point. The mismatch bench itself stops at seed 16 in its bias and DAC deck in this version, so the locked mismatch rows are open (signoff/pending).

## Integrator

| Parameter | Value |
|---|---|
| Clock | fb, once a reference period |
| Accumulator | 7 integer and 12 fraction bits, saturating at codes 0 and 127 |
| Acquiring gear | 1/32 LSB a cycle |
| Lock gear | 1/4096 LSB a cycle |
| Entry to the lock gear | the middle of the last swing of the acquiring limit cycle, when both turning points lie within 2 LSB and 64 cycles |
| Output | first-order delta-sigma to the 127-line thermometer code |

## Loop (loop bench, split form)

The settling run uses a behavioural ring and dividers fitted at the corner to the transistor ring (frequency against the current into the control node, in the chosen setting and band) and to the transistor divider. The detector, sampler, proportional path, filter, DAC and bias are transistors, and the integrator runs in Icarus through d_cosim, with a 0.01 fF shunt on every node and a 3.5 ps maximum step. Lock needs the count and an early share of 25 to 75% in the qualifying window and in the lock window, and the lock point is taken over whole limit cycles of the acquiring gear or over a balanced lock window. Two transistor twins, nudged and plain, then run from the settling run's end state.

No loop figure comes from this version. The bench is kept in its own configuration, benches/loop.toml, and out of CI, because in the CI run its ring runs put band 31 of setting 3 at ff at 5.763 to 7.428 GHz, short of 7.5 GHz, and its settling runs at tt and ss were stopped after 33 minutes, so a whole run does not fit CI's time. Its one whole settling run at tt, by hand before a fix of the preset code, held -195 ps with an early share of 1.0 and did not lock. The figures of the first closed loop were taken with checks that the design review showed to be wrong, and are not quoted.

## Power

Power at 7.5 GHz is a loop-bench figure and is not measured in this version. The divider bench prints the divider's power at each point: 44.3 uW (tt), 40.2 uW (ss) and 51.5 uW (ff) at M = 15 and 7.5 GHz (CI run).

The logic's power comes from the flow, which is not built yet.

## Jitter, spur and area

Jitter is a model row and is not estimated yet. The DAC's delta-sigma share is estimated in doc/trim.md (0.61 to 1.01 ps for a second-order modulator, above the 0.6 ps of the budget). Area is not estimated yet, since nothing is drawn.

## Wire load

The study with every wire load doubled has not been run yet.
