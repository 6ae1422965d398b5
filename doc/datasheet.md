# onadcclock datasheet

onadcclock synthesises the sampling clock of a time-interleaved ADC from a 250 MHz reference. This sheet gives the frequency plan, the ports, the measured figures and what is not built yet. Every figure names the run that made it and says whether it comes from the schematic (transistor netlists with 0.15 fF wire load on every net, no layout) or the model. The loop model is not built yet, so no figure here comes from it.

## Frequency plan

| Quantity | Value |
|---|---|
| Reference | 250 MHz, period 4 ns |
| Divide ratio | N = 2M, M = 8 to 15 (code M - 8 on m2..m0) |
| Output | 4.0 to 7.5 GHz in 500 MHz steps |
| Ring design range at tt | 3.19 to 9.65 GHz (osc bench, tt, schematic, measured from 1 ns after start, about 2% low) |
| Bands | 32, band code 0 to 31, frequency rises with the code |
| Integral DAC | 127 unary units of 189 nA into the control node, above a 210 uA standing current |
| Mid-period edge | M ring periods after the feedback edge, both retimed on the same rising edge of phase2 |

## Ports of the loop (pll)

| Port | Direction | Function |
|---|---|---|
| vdd, vss | supply | 0.7 V ±5% |
| ref | in | 250 MHz reference |
| band0..band4 | in | band code |
| m0..m2 | in | divide code, M = 8 + code |
| enable | in | proportional path on |
| trim0..trim5 | in | proportional current, about 0.67 uA a step at tt |
| t0..t126 | in | thermometer code of the integral DAC, from the integrator |
| early, earlyb | out | sampler decision to the integrator |
| fb, mid | out | feedback and mid-period edges |
| ctrl | analog | ring control node |
| clk_out | out | sampling clock into 20 fF |

The band, trim and divide codes are set by the testbench for now. The register block that will hold them is not built yet, so there is no register map.

## Start-up

The sequencer and band search are not built yet. The loop benches start from preset codes: the band whose mid-code frequency lies nearest N times the reference, the DAC code interpolated for that frequency, the trim for a 2.7 MHz proportional crossover, and the control node precharged.

## Tuning (osc bench, schematic)

| Corner | Lowest band at code 0 (GHz) | Highest band at full scale (GHz) | Worst overlap of adjacent bands | Largest DAC step (MHz) |
|---|---|---|---|---|
| tt | 3.19 | 9.65 | 37.7% | 4.5 |
| ss | 2.76 | 7.64 | 27.2% | 4.2 |
| ff | 3.86 | 11.39 | 39.6% | 5.5 |
| slow and cold (SS, -40 C, 0.665 V, passives +20%), outside CI | 1.76 | 6.18 | 29.1% | 2.7 |
| fast and hot (FF, 125 C, 0.665 V, passives -20%), outside CI | 5.87 | 14.27 | 29.1% | 5.7 |

The range holds at the three sign-off corners. It fails at both crossings, because the constant-gm bias current that feeds the ring moves from 6.7 uA (slow and cold) to 14.8 uA (fast and hot) against 10.2 uA at tt. That case stays open in signoff/pending. The largest DAC step exceeds the 4 MHz of the plan in the top bands, which matters for the delta-sigma part of the jitter budget once the model exists.

![tuning](tuning.png)

## Divider (block test decks and divider bench, schematic)

Every M from 8 to 15 was run at its matching ring frequency. At every corner below the count was exactly N, mid followed fb by exactly M ring periods (within 0.6 ps), and no divide ratio failed.

| Corner | Smallest setup or hold margin of the catch and retiming flops (ps) | Power at M = 15 (uW) |
|---|---|---|
| tt | 31.5 | 17.4 |
| ss | 41.6 | 16.1 |
| ff | 25.0 | 20.7 |
| slow and cold | 36.1 | 14.0 |
| fast and hot | 31.6 | 18.9 |

## Detector and sampler (block test decks, schematic)

The decision point is the reference-minus-mid offset at which the sampler's decision flips, found by bisection to 0.1 ps with the proportional path's switches as the load on q and qb.

| Corner | Pulse width (ps) | Decision point (ps) | Decision time (ps) |
|---|---|---|---|
| tt | 42.1 | -3.2 | 36 to 48 |
| ss | 57.6 | -4.5 | 48 to 65 |
| ff | 32.2 | -2.8 | 27 to 37 |
| slow and cold | 45.5 | -2.8 | 43 to 58 |
| fast and hot | 43.7 | -3.7 | 34 to 46 |

## Integrator

| Parameter | Value |
|---|---|
| Clock | fb, once a reference period |
| Accumulator | 7 integer and 12 fraction bits, saturating at codes 0 and 127 |
| Acquiring gear | 1/32 LSB a cycle |
| Lock gear | 1/4096 LSB a cycle |
| Entry to the lock gear | the middle of the last swing of the acquiring limit cycle, when both turning points lie within 2 LSB and 64 cycles |
| Output | first-order delta-sigma to the 127-line thermometer code |

The lock gear is selected by the fine input, which the loop bench drives for now. Without the entry rule, the change of gear froze the accumulator up to a quarter LSB from the centre of the limit cycle, and the proportional path held that frequency error as a phase error of about 10 ps for up to a thousand cycles.

## Loop (loop bench, split form)

The settling run uses a behavioural ring and dividers fitted at the corner to the transistor ring (frequency against the current into the control node, in the chosen band) and to the transistor divider (fb and mid delays from the ring edge before them, and the fb-to-mid interval as a count of ring edges). The detector, sampler, proportional path, filter, DAC and bias are transistors, and the integrator runs in Icarus through d_cosim. The run starts with preset codes, the control node precharged and the reference 150 ps early. It steps the reference frequency by 500 ppm after 60 cycles, changes to the lock gear after 140 cycles and ends after 240. Lock is qualified on the count and on an early share of 25% to 75% over the 40 cycles before the change of gear, and is held when the next 100 cycles keep the count, a frequency error under 100 ppm and a phase error spread of 20 ps or less. The transistor run then places fourteen reference cycles on the whole transistor loop from the settling run's end state, moves the reference 100 ps earlier after nine of them, and measures the count, the sign of the correction beyond the trend of the first cycles, the spur and the power.

Figures of the loop bench (schematic; settling run with the fitted behavioural ring and dividers, transistor run on transistors alone), from the `signoff run` of this version on a clean clone on 2026-12-22: tt and ss at the 3.5 ps settling step, ff at 3.0 ps after the 3.5 ps attempt stopped at 86 ns (see doc/failures.md).

| Figure | tt | ss | ff | Limit |
|---|---|---|---|---|
| Locked (qualified, held, counted, right sign) | 1 | 1 | 1 | 1 |
| Divide ratio counted on transistors | 30 | 30 | 30 | 30 |
| Systematic phase error, mean of the lock window | 1.96 ps | 3.11 ps | 0.69 ps | 15 ps |
| Phase error spread in the lock window | 7.76 ps | 5.23 ps | 5.33 ps | 20 ps (bench) |
| Early share before / in the lock gear | 0.40 / 0.70 | 0.40 / 0.55 | 0.45 / 0.55 | 0.25 to 0.75 before |
| Reference spur | -46.4 dBc | -55.5 dBc | -37.8 dBc | -35 dBc |
| Power at 7.5 GHz, 20 fF load, logic excluded | 1.17 mW | 0.92 mW | 1.36 mW | 16 mW at tt |
| Correction after the 100 ps step | 10.8 MHz | 6.5 MHz | 24.0 MHz | above zero |
| Ring frequency, transistor run | 7.5016 GHz | 7.5101 GHz | 7.4945 GHz | 7.5 GHz |
| fb-to-mid interval | 15 periods | 15 periods | 15 periods | 15 |
| DAC step in the chosen band | 7.30 MHz | 4.16 MHz | 6.99 MHz | |

![lock](lock.png)

Phase error at the detector and DAC code in the settling run at tt, from the same `signoff run` (plot made by `doc/plots.py`, whose `lock` function reads the run folder). The reference starts 150 ps early, steps by 500 ppm at 240 ns, and the lock gear starts at 560 ns.

## Whole transistor loop (make loop-full)

`make loop-full` ran once at tt, outside CI, with 681 transistors (the whole pll) and the integrator in Icarus. It simulated 100 reference cycles (402 ns) at a 2.67 ps maximum step (50 steps a ring cycle at 7.5 GHz) in 45.7 CPU minutes on one core, from preset codes with the reference displaced by 150 ps. The integrator ran in its lock gear throughout, so only the proportional path acted. The phase error (reference minus fb minus M ring periods) went from -1019 ps to +795 ps and held there within 3.6 ps over the last 20 cycles: the loop held frequency, but the preset DAC code was taken from ring runs that had not settled (see doc/failures.md), so the proportional path carried a frequency error of about 100 MHz. The run was made before that fix and has not been repeated. At this cost a corner of the whole form with the settling sequence of the split form (220 cycles at 200 steps a ring cycle) would take several hours, so the split form stays in CI.

## Power

Power is measured by the loop bench's transistor run (see above). The blocks' own test decks at tt gave the following, each from its designer's deck and not from CI.

| Block | Power at 7.5 GHz, tt |
|---|---|
| oscillator (ring and mirrors) | 0.81 mW |
| control-node current (DAC and standing current) | about 0.15 mW |
| prescaler | 0.012 mW |
| divider (M = 15) | 0.017 mW |
| buffer into 20 fF | 0.094 mW |
| detector and sampler | 0.002 mW |
| proportional path (trim 16) | 0.038 mW |
| bias | 0.016 mW |

The logic's power comes from the flow, which is not built yet.

## Jitter, spur and area

Jitter is a model row and is not estimated yet. The reference spur at each corner is in the loop table above. Area is not estimated yet, since nothing is drawn.

## Wire load

The study with every wire load doubled has not been run yet.
