# onadcclock datasheet

onadcclock synthesises the sampling clock of a time-interleaved ADC from a 250 MHz reference. Every figure here names the run that made it and says whether it comes from the schematic (transistor netlists with 0.15 fF wire load on every net, no layout), the loop model (Python, on parameters measured on the schematic at the same corner) or the logic's RTL in Icarus. Each section's heading or first lines name its run, a clean-clone `signoff run` (.ci/run) of a named commit or a hand run with its command and date. Sections that name an earlier commit's run have not been updated from this version's runs.

## Frequency plan

| Quantity | Value |
|---|---|
| Reference | 250 MHz, period 4 ns |
| Divide ratio | N = 2M, M = 8 to 15 (code M - 8 on m2..m0) |
| Output | 4.0 to 7.5 GHz in 500 MHz steps |
| Coarse trim | 8 settings of the standing current, 0.321 to 1.071 times 26 5/16 bias units (ratio 3.33), chosen at start-up from the lowest setting upward (doc/trim.md) |
| Bands | 32, band code 0 to 31, frequency rises with the code |
| Ring range at tt in the chosen setting | 2.41 to 7.73 GHz (setting 3, osc bench, CI run of commit aad06b2) |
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

In the product the band, coarse-trim, proportional trim, divide and sink lines come from the logic (Start-up, Registers). The loop bench's settling run presets them instead, with the integrator co-simulated alone.

## Start-up

After reset the logic (pll_control, doc/logic.md) calibrates the loop by itself and then locks. The table gives each state of the sequencer, with its code in the status register, and the condition that ends it. The times are at 250 MHz.

| Code | State | Action | Exit |
|---|---|---|---|
| 0 | idle | every output at its reset value, the integrator held at code 736, the proportional path disabled | reset released with run set (one cycle) |
| 1 | bias | waits for the bias to settle | 256 cycles (1.02 us) |
| 2 | search | coarse trim, band, gain and step codes counted, integrator held at each commanded code, proportional path disabled | the search has finished or failed |
| 3 | trim | proportional trim computed from the counted gain | 15 cycles |
| 4 | acquire | integrator released in the acquiring gear at code 736, proportional path enabled, lock detector watching | lock declared, or a restart (a window off by more than 32, or 8192 cycles without lock) |
| 5 | locked | lock gear asked for, band and trim steps enabled | loss of lock (two windows off by more than 2), back to acquire |
| 6 | failed | search failed flag set, integrator held, proportional path disabled | 8192 cycles (32.8 us), then search again |

A write of N or of the restart bit starts the search again from any state after bias, and clearing run returns to idle. The overrides are read when the search starts.

A short count takes 323 reference cycles (64 to settle and a window of 256) and a long count 1091 (a window of 1024), with about 90 cycles of multiplication and division after each step count. A search in setting s counts s + 2 short windows for the trim, 9 for the band (5 of the binary search and 4 around it, fewer at band 0 or 31), and 3 long windows for the gain and the middle code, with one more for each neighbour that exists. At s = 3 with every neighbour that is about 12,530 cycles (50.1 us).

| Case (behavioural ring, tests/rtl/test_pll_control.sv) | Reset to lock |
|---|---|
| N = 30, setting 3, band 31 | 47.4 us |
| N = 16 after N = 30, setting 3, band 7 | 51.5 us |

The lock times are from `make rtl-test` on the working tree of this version, with a behavioural ring whose frequency is a product of a setting, a band and a code factor and whose proportional path removes a twentieth of the phase error a cycle, not from transistors or the loop model.

## Registers

The register bus is synchronous to the reference clock. A write takes effect on the reference edge that samples bus_write. bus_data_out is the value at bus_address, registered on each reference edge.

| Address | Name | Access | Reset | Bits |
|---|---|---|---|---|
| 0x0 | control | read, write | 0x01 | 0 run (0 holds the sequencer in reset), 1 restart (reads 0) |
| 0x1 | ratio | read, write | 30 | N, even, 16 to 30 |
| 0x2 | override | read, write | 0x00 | 0 trim, 1 band, 2 proportional trim, 3 DAC code, 4 gear |
| 0x3 | trim value | read, write | 0 | coarse-trim setting, 0 to 2^TRIM_BITS - 1 |
| 0x4 | band value | read, write | 0 | band, 0 to 31 |
| 0x5 | ip value | read, write | 16 | proportional trim, 1 to 63 |
| 0x6 | code low | read, write | 0xE0 | DAC code bits 7 to 0 |
| 0x7 | code high | read, write | 0x02 | DAC code bits 10 to 8, the pair at most 1488 |
| 0x8 | gear value | read, write | 0 | 0 acquiring gear, 1 lock gear |
| 0x9 | status | read | 0 | 0 locked, 1 search failed, 2 a write was refused, 6 to 4 sequencer state |
| 0xA | trim | read | | coarse-trim setting in use |
| 0xB | band | read | | band in use |
| 0xC | ip | read | | proportional trim in use |
| 0xD | code low | read | | DAC code bits 7 to 0 |
| 0xE | code high | read | | DAC code bits 10 to 8 |
| 0xF | refused | write | | a write of 1 to bit 0 clears the refused flag |
| 0x10 to 0x1F | reserved | | | |

A write is refused, changes nothing and sets the refused flag when N is odd or outside 16 to 30, a value lies outside its range, the code pair would exceed 1488, or the address is read-only or reserved. A read of a reserved address returns 0. Writing code high checks the pair formed with code low, and code low is taken as written.

With an override bit set, the search, the gain trim or the integrator takes the register's value: a trim or band override skips that part of the search, a proportional trim override skips the gain trim, a code override holds the integrator at the code, and a gear override holds the gear at the gear value once the loop is closed.

## Tuning (osc bench, schematic, CI run of commit aad06b2)

Each corner's setting is the one the coarse-trim rule chooses there. The bench finds it by bisection over the settings, which gives the rule's setting because band 31's top rises with the setting, and it fails if the settings it measures do not rise. The crossings are measured inside the ss and ff runs. The DAC step is the fine segment's, which the modulator toggles, from ring runs at fine codes 0 and 32 with the coarse code at 45 in band 31.

| Corner | Setting | Band 0 at code 0 (GHz) | Band 31 at full code (GHz) | Worst overlap of adjacent bands | Fine DAC step at band 31 (MHz) |
|---|---|---|---|---|---|
| tt | 3 | 2.414 | 7.734 | 65.9% | 0.727 |
| ss | 3 | 2.296 | 7.668 | 60.2% | 0.626 |
| ff | 3 | 2.665 | 7.722 | 71.1% | 0.774 |
| slow-cold (ss models, -40 C, 0.665 V, passives +20%), in the ss run | 6 | 2.539 | 8.240 | 31.8% | 0.409 |
| ss models, 125 C, 0.665 V, passives -20%, in the ss run | 0 | 2.857 | 8.704 | 65.5% | 0.758 |
| fast-hot (ff models, 125 C, 0.665 V, passives -20%), in the ff run | 0 | 2.834 | 8.115 | 72.4% | 0.816 |
| ff models, -40 C, 0.735 V, passives +20%, in the ff run | 7 | 2.430 | 7.414 | 46.5% | 0.448 |

At every corner and crossing but one, the chosen setting covers 4.0 to 7.5 GHz with the search's margins, and the highest frequency the search visits stays below 9.5 GHz. With ff models at -40 C and passives +20% no setting reaches 7.604 GHz, and setting 7 stops at 7.414 GHz (open in signoff/pending). The fine step is under the 1 MHz of the own row everywhere. At settings 4 to 7 the sinks rise only 1.25 times while the standing current doubles, so the DAC spans less of a band there (slow-cold's 31.8% overlap). The sinks' headroom at code 0 and setting 7 is 47.3 mV at ss, 155.7 mV at slow-cold and 88.9 mV with ss models, 125 C and passives -20%.

| Figure | tt | ss | ff | Row |
|---|---|---|---|---|
| Drift of band 31 from 20 to 40 ns (coarse LSB) | 0.022 | 0.024 | 0.013 | 0.1 or less |
| Supply pushing at band 31 (MHz/mV) | -7.02 | -0.84 | -10.61 | |
| Sideband from 1 mV of 250 MHz supply ripple (dBc) | -37.1 | -55.5 | -33.5 | -41 or less |
| DAC sink headroom at code 0, setting 7 (mV) | 111.2 | 47.3 | 150.7 | 0 or more at ss and slow-cold |

![tuning](tuning.png)

The plot is made by doc/plots.py (`python3 doc/plots.py --runs FOLDER`) from the osc bench's table at tt in the CI run of commit 5d706cb.

The ring runs merge the bias's and the DAC's alike units, whose code and coarse lines a run holds, into one device a set (onadcclock/merge.py). At tt, setting 3, band 31 and code 64, a merged and an unmerged ring run read 7.04957 and 7.04943 GHz at 0.7 V, 7.01567 and 7.01556 GHz at +5 mV and 7.08444 and 7.08286 GHz at -5 mV, so the pushing read -6.877 against -6.730 MHz/mV: a difference of two frequencies, each within 2.2e-4 of the unmerged run's. The three merged runs took 16.0 s of ngspice analysis against 24.9 s (hand runs on the working tree over commit c541fb0, 2026-12-23, /tmp/work/push.py, not kept). The drain headroom is taken from an unmerged operating point, in which every unit is its own device.

Since the segmented DAC the merge also joins units of devices and resistors in series (a sink, its switch and its source resistor); a merged and an unmerged forward path at tt, setting 3, band 31 and code 700 reach the same operating point to seven digits (ctrl 0.3237172 V, supply current 1.55947 mA; by hand on the working tree over commit 16ef197, 2026-12-24, /tmp/work/mergecheck.py, not kept).

## DAC (dac bench, schematic, CI run of commit aad06b2)

Each segment at every code, the other at its middle (coarse 45 or fine 16), through Rsecond into the ring's control devices, at the tt setting (3) and the highest (7). Steps are in each segment's mean step.

| Corner | Fine LSB at setting 3 (nA) | Coarse LSB at setting 3 (nA) | Coarse to fine, setting 3 / 7 | Smallest step (LSB) | Largest step (LSB) | Sink headroom at code 0, setting 3 / 7 (mV) |
|---|---|---|---|---|---|---|
| tt | 13.22 | 211.3 | 15.98 / 15.99 | 0.989 | 1.009 | 96.4 / 111.2 |
| ss | 14.23 | 228.6 | 16.06 / 16.04 | 0.992 | 1.008 | 32.6 / 47.3 |
| ff | 13.12 | 209.7 | 15.99 / 15.99 | 0.993 | 1.005 | 138.8 / 150.7 |

The design, its sizes and each unit's spread under mismatch are in Coarse trim, band choice and integral DAC.

By hand at the crossings (dac bench run outside CI on commit e6b6285, `ONADCCLOCK_CORNER=NAME python3 benches/dac.py`, 2026-12-24):

| Crossing | Fine LSB at setting 3 (nA) | Coarse to fine, setting 3 | Smallest and largest step (LSB) | Sink headroom at code 0, setting 3 / 7 (mV) |
|---|---|---|---|---|
| slow-cold | 8.69 | 15.97 | 0.991, 1.011 | 149.9 / 155.7 |
| ss models, 125 C, 0.665 V, passives -20% | 20.27 | 16.04 | 0.994, 1.007 | 65.2 / 88.9 |
| fast-hot | 21.10 | 16.11 | 0.994, 1.007 | 20.2 / 34.9 |
| ff models, -40 C, 0.735 V, passives +20% | 7.88 | 15.98 | 0.441, 1.515 (coarse, setting 7) | 130.2 / 138.1 |

The last row's extremes sit at coarse codes 79 to 84 of the setting-7 sweep, where ngspice fell back on gmin and source stepping and the middle node jumps by 2.4 mV between neighbouring codes and back; its other steps lie within 0.2% of one LSB, and the same sweep at setting 3 gives 0.998 to 1.001. With every sweep point continued from the last one in Newton (commit 0e5916f, same command, 2026-12-24), no point falls back, that sweep reads 0.998 to 1.001 LSB with the middle node rising 0.19 mV a code throughout, and the whole bench at that crossing gives 0.989 to 1.014 LSB. So the jump came from the fallback, and the branch that the sweep follows up from code 0 has no fold there.

## Divider (divider bench, schematic, CI run of commit aad06b2)

The prescaler is clocked from phase1 and the divider from phase2, two thirds of a ring period later, as in the ring. Every M from 8 to 15 runs at its own frequency and at 11.5 GHz, with more points for M = 14 and 15.

| Corner | Points | Failures | Smallest setup or hold margin (ps) | Where |
|---|---|---|---|---|
| tt | 20 | 0 | 31.7 | M = 11 at 11.5 GHz |
| ss | 20 | 0 | 30.6 | M = 8 at 11.5 GHz |
| ff | 20 | 0 | 31.9 | M = 11 at 11.5 GHz |

By hand at the crossings (divider bench run outside CI from a working tree of 2026-12-22, 23:15, before commit dbcb237, with no recorded command; the divider bench and its blocks are unchanged since dbcb237, and the run was not repeated): smallest margin 30.7 ps at slow-cold and 32.9 ps at fast-hot, no failure.

## Detector and sampler (detector bench, schematic, CI run of commit aad06b2)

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

## Mismatch (mismatch bench, schematic, CI run of commit aad06b2)

Thirty fixed seeds with 15 mV of delvtrand on every device of the detector, the sampler and its clock path, the retiming flops, the DAC, the bias, the standing chain and the ring's mirrors. Each seed's bias and DAC decks start from the nominal deck's solution at the same setting. A DAC step is a unit's current at code 0, every sink on, over the mean unit of its segment and seed; the coarse code moves only at the fine range's ends, so no step sets a coarse unit against fine ones.

| Corner | 3 sigma of the decision point (ps) | Seeds with a decision point | Smallest and largest DAC step (LSB) | Coarse unit in fine units, worst seed | Bias start failures | Range failures with the chosen trim |
|---|---|---|---|---|---|---|
| tt | 4.325 | 30 of 30 | 0.627 (seed 27, coarse 20), 1.443 (seed 2, coarse 47) | 16.74 (seed 25) | 0 (worst seed 27, 225 mV across the resistor) | 0 (worst seed 21, 0.06% margin) |
| ss | 5.904 | 30 of 30 | 0.732 (seed 26, coarse 89), 1.312 (seed 2, coarse 47) | 16.55 (seed 25) | | |
| ff | 2.970 | 30 of 30 | 0.485 (seed 27, coarse 20), 1.621 (seed 2, coarse 47) | 16.91 (seed 25) | | |

The unary DAC's units ran near weak inversion, and its smallest step read 0.0515 LSB at ff (seed 30, CI run of commit a7e1cb3). The sinks' source resistors hold a unit's spread near 10% a sigma, and the worst step over the seeds is now a coarse unit's at every corner. The range's worst margin at tt (0.06%, seed 21) comes from the ring's single control devices and the standing chain (signoff/pending, single_device_copies). The seeds' draws differ from those of the unary DAC, because the offsets are drawn in device order.

## Proportional path (loop bench, schematic, CI run of commit e38dabd)

The proportional path steers +Ip into the filter while the detector's latch is set and -Ip while it is reset. Ip is the sum of the trim units that trim0 to trim5 select in binary groups (1 to 32 units, codes 1 to 63). Each trim unit is a copy of a DAC coarse unit, a 16-fin nmos_lvt of 100 nm over its own 562.5 kohm source resistor with its gate on the DAC's trimmed sink gate, so a trim code carries 16 fine DAC codes of current and follows the ring's current through the coarse trim and over temperature. The summed current is mirrored 1:1 to the up source and the down sink by 200 nm mirrors, whose gain lies within 2.1% of one at trim 21 at every corner (Design failures, proportional).

Since Ip is a fixed multiple of the DAC's unit, the ring's gain Kf times Ip needs only the band's counted step, and the gain trim is

trim = round(2.7 MHz x pi x N / (16 x df)),

where df is the band's counted frequency step a DAC code (full code less code 0, over 1488 codes). fu = Ip Kf / (pi N) then lies within the rounding of 2.7 MHz and the mirrors' gain. At N = 30 a code is 4.0 to 4.8% of Ip. Other bands and N are the model bench's (section Loop model). The bench checks the rule against Ip measured at the chosen code and Kf from the ring's fitted gain against its control current.

| Figure | tt | ss | ff | Row |
|---|---|---|---|---|
| Counted step df at band 31 (MHz a code) | 0.7240 | 0.6263 | 0.7680 | |
| Trim code | 22 | 25 | 21 | |
| Ip a code, up and down (nA) | 216.6, 212.7 | 235.0, 226.8 | 216.3, 213.7 | |
| Ip a code over 16 fine DAC units | 1.014 | 1.006 | 1.024 | |
| Ring gain Kf from the fit (MHz/uA) | 55.41 | 44.67 | 59.06 | |
| Ip Kf / (pi N) against 2.7 MHz | +2.84% | +1.33% | +4.79% | within 7% (own row, gain_trim) |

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
| In lock | two one-sided windows of the lock detector raise the step by one stage (four times), up to the acquiring step, and balanced stretches shift it down again |
| Search and steps | held at each code that the search commands, and loaded with the code change of a band or trim step two fb edges before the band or trim moves (Logic, Band and trim steps in lock) |

## Loop (loop bench, split form, schematic)

The loop bench runs in CI at tt, ss and ff from signoff/onadcclock.toml. Its settling run uses a behavioural ring and dividers fitted at the corner, with the detector, sampler, proportional path, filter, DAC and bias as transistors and the integrator in Icarus through d_cosim. Each set of units that the run holds alike is merged into one device of their summed fins (onadcclock/merge.py): the bias's parallel units, the proportional trim's units of each group, and the DAC's coarse sinks below and above the 3 coarse units each side of the coarse preset, which stay single with every fine sink; the run fails if its coarse code leaves them. The ring is fitted from the osc bench's ring runs at codes 0, 372, 744, 1116 and 1488 of the chosen setting and band, each against the current the DAC gives at that code into a stand-in of the ring's control devices. The run starts from the coarse preset with the fine code at 16, every DAC line at the preset's level from the operating point on (the single ones held there until 0.2 ns, when the integrator's bridges already drive the same level), the detector's and sampler's latches at a rail, 150 ps off the lock point. It steps the reference by 500 ppm at cycle 40, asks for the lock gear half a period after cycle 175 through a flop on fb, as the lock detector does when it declares lock, and ends at cycle 335. It runs at a 6 ps maximum step with a 0.1 fF shunt on every node, and after timestep stops at 4 ps with the same shunt, at 3 ps with 0.01 fF and at 2.5 ps. The loop bench prints the step and shunt that finished, and its decision point is found with the same shunt. The 0.1 fF shunt moves the lock point by +1.09 ps at tt and ss and by 0.16 ps at ff against 0.01 fF, while 3 and 6 ps agree with the same shunt (Design failures, loop). From cycle 50 on, lock needs two windows of whole limit cycles in a row in the acquiring gear, which lasts until the integrator's entry at the next turn of its decision, each at least 32 cycles long and counting N within one with an early share of 25 to 75%, and then, from half way through the lock gear's second stage (96 cycles after the entry) to the run's end, at least 32 cycles counting N within one with a phase error spread of 20 ps or less; each window holds the stepped frequency within 1e-4. The lock point is the mean phase error over the two acquiring windows. The acquiring limit cycle alone spans 33 to 38 ps, which is why the spread is held in the lock gear (Integrator, Acquiring limit cycle).

The transistor runs hold every block as transistors at 50 steps a ring cycle (the first pass, and the calibration run with its twins, each repeated at 70 and then 100 after a timestep stop, and at ff started at 70, where every run had stopped at 50), with the DAC at the fitted code + 1/2, one fine unit toggled on every fb edge, and run beside the settling run. Their alike units whose lines the run holds are merged as in the settling run, and they carry 10 Gohm on every node, without which the merged loop's operating point failed at ff. A first pass without a reference gives the ring's frequency and where mid falls. A calibration run of 10 cycles, its reference at that frequency plus the proportional path's pull from its up and down currents and placed 10 ps late of mid, closes the proportional path at its first edge and keeps every node. A plain twin and a twin nudged 100 ps early at their fourth edge both start from its state 0.75 of a period after its last edge. Their reference runs at the frequency that holds it 10 ps after mid (the calibration run's last four cycles moved by the proportional gain), so they start in lock and the start transient stays in the calibration run.

The figures below are from the clean-clone CI run of commit 5d706cb (2026-12-25, `.ci/run` with PATH limited to the system's folders and HOME empty). Schematic throughout.

| Figure | tt | ss | ff | Row |
|---|---|---|---|---|
| Coarse setting, band, coarse preset (code), proportional trim | 3, 31, 71 (1152), 22 | 3, 31, 75 (1216), 25 | 3, 31, 74 (1200), 21 | |
| Maximum step and shunt of the settling run that finished | 6 ps, 0.1 fF | 6 ps, 0.1 fF | 4 ps, 0.1 fF, after a stop at 6 ps, with 10 Gohm on every node after the operating point failed | |
| Acquiring windows (cycles of the settling run) | 53 to 108, 108 to 150 | 62 to 115, 115 to 163 | 54 to 100, 100 to 136 | two |
| Early share in the two acquiring windows | 0.51, 0.52 | 0.53, 0.50 | 0.57, 0.50 | 0.25 to 0.75 |
| Phase error spread over the acquiring windows (ps) | 34.3 | 36.7 | 32.1 | |
| Entry to the lock gear (cycle), window from half way through its second stage | 191, 289 to 334 | 187, 285 to 334 | 190, 288 to 334 | |
| Phase error spread in the lock gear's window (ps) | 6.14 | 10.39 | 7.02 | 20 or less |
| Early share and mean phase error in the lock gear's window | 0.53, 2.79 ps | 0.59, 5.35 ps | 0.54, 1.33 ps | mean within 20 ps of the lock point |
| Code range of the settling run (fine LSB) | 20 | 21 | 16 | |
| Systematic phase error, over the acquiring windows (ps) | 3.33 | 4.12 | 0.42 | 15 or less |
| Decision point with the settling run's shunt (ps) | 1.40 | 1.82 | 0.90 | |
| Lock point against that decision point (ps) | 1.93 | 2.30 | 1.32 | 3 or less (own row) |
| Transistor runs: steps a ring cycle, first pass and twins | 50, 50 | 50, 50 | 70, 70, where ff starts | |
| Twins: count of ring cycles a feedback period | 30 in every period | 30 in every period | 30 in every period | 30 |
| Twins: \|duty - 0.5\| at the start | 0.0011 | 0.0006 | 0.0020 | 0.0125 or less (own row) |
| Twins: duty step from a 100 ps nudge, against 0.025 | 1.00 | 1.00 | 0.99 | 0.8 to 1.2 (own row) |
| Twins: correction against the filter model | 1.05 (7.86 MHz) | 1.05 (5.53 MHz) | 1.04 (10.14 MHz) | 0.7 to 1.3 (own row) |
| Twins: decision late in the plain twin and early in the nudged one after the nudge | yes | yes | yes | yes (own row) |
| Locked (all of the above) | yes | yes | yes | lock |
| Reference spur, plain twin (dBc) | -46.66 | -53.54 | -38.66 | -35 or less |
| Largest other sideband, DAC at code + 1/2 (dBc) | -66.02 | -60.40 | -60.09 | -45 or less (own row) |
| Power in lock at 7.5 GHz, buffer and 20 fF load included, logic excluded (mW) | 0.941 | 0.911 | 1.035 | 16 or less at tt |
| CPU minutes of the bench in the CI run, beside the other benches | 18.4 | 16.7 | 25.3 | 80 over the three corners (plan) |

The 0.1 fF shunt of the settling run moves its lock point against a run with 0.01 fF (Design failures, loop), so the lock point is held against a decision point found with the same shunt, and the systematic phase error carries the shift: +1.09 ps at tt and ss. In the CI run of commit 0cbdb78, with 0.01 fF and 3 ps, the systematic phase error was 2.21, 3.05 and 0.74 ps and the lock gear's spread 8.39, 16.10 and 0.11 ps. The ff settling run of that run stayed unlocked: the bench's lock gear request met an fb edge while the bridge called it unknown, and the integrator's state went unknown (Design failures, loop). The request now reaches the integrator through a flop on fb.

The reference spur's hand estimates from the netlists (-46.7, -50.7 and -40.6 dBc at tt, ss and ff, Design review of the architecture, Review of the corners work, E7) were made for the earlier trim codes, and the twins' spur lies within 3 dB of them. The twins toggle exactly one fine line, on every fb edge, with every other line held by a source and merged (a test checks that only that line switches), so the stimulus is one step of the modulator. The largest other sideband lies well above the DAC tone's scaled estimate (-70.4, -74.1 and -66.9 dBc in the CI run of commit aad06b2), so it is not the DAC's tone; its source has not been traced.

![lock](lock.png)

The plot is made by doc/plots.py (`python3 doc/plots.py --runs FOLDER --loop FOLDER`) from the loop bench's tt run in the CI run of commit 5d706cb; the shaded spans are the two acquiring windows and the lock gear's window, the dashed line the entry to the lock gear, and the code is in fine LSBs.

Every loop row is met at tt, ss and ff but frequency_step_agreement at tt (section Loop model). The bench took 60.4 CPU minutes over the three corners in the CI run of commit 5d706cb, within the plan's 80, with ff at 25.3, and the whole CI run took 23.1 minutes wall and 105.9 CPU minutes on 8 cores, within CI's 40 and 200. Holding the code lines at the preset through the operating point moved the systematic phase error by +0.03, -0.02 and -0.16 ps at tt, ss and ff against the CI run of commit e38dabd, and the ff lock gear's spread from 13.15 to 7.02 ps.

## Loop model (model bench, CI run of commit aed8486)

The loop model (Loop model, doc/model.md) takes its parameters from the model bench, which measures every block at its corner: the coarse-trim search, the DC currents of the standing chain, the DAC's units and the proportional unit at every coarse-trim setting, the ring in every band at codes 0, 744 and 1488 of the chosen setting and at codes 0 and 1488 of settings 0 and 7, the proportional current switched at 250 MHz at each trim code that the gain trim picks, the divider's delays at N = 30 and the decision point. The gain trim is the logic's rule, trim = round(2.7 MHz pi N / (16 df)), from the band's counted step df alone. Bandwidth and phase margin come from the linear form, with the bang-bang path linearised at 1 ps of sampler jitter and 2 ns of detector delay, at the lock code and at both ends of the band's DAC range. The figures below are from the clean-clone CI run of commit aed8486 on two cores (2026-12-25, `taskset -c 0,1 .ci/run` with PATH limited to the system's folders and HOME empty). Model throughout, on schematic measurements.

| N | Band (tt, ss, ff) | Trim code (tt, ss, ff) | Bandwidth at tt (MHz) | Bandwidth at ss (MHz) | Bandwidth at ff (MHz) | Least phase margin, tt, ss, ff (deg) | Integral zero over fu, tt, ss, ff |
|---|---|---|---|---|---|---|---|
| 16 | 16, 17, 14 | 20, 23, 19 | 4.17 to 4.24 | 4.69 to 4.90 | 3.78 to 3.80 | 68.8, 62.2, 74.0 | 0.070, 0.060, 0.072 |
| 18 | 20, 20, 18 | 20, 23, 19 | 4.23 to 4.31 | 4.63 to 4.83 | 3.77 to 3.78 | 68.7, 62.4, 74.1 | 0.069, 0.061, 0.072 |
| 20 | 23, 23, 22 | 20, 23, 19 | 4.20 to 4.29 | 4.63 to 4.84 | 3.83 to 3.85 | 68.8, 62.4, 74.0 | 0.070, 0.061, 0.071 |
| 22 | 25, 25, 24 | 21, 23, 20 | 4.37 to 4.46 | 4.56 to 4.77 | 3.94 to 3.96 | 68.5, 62.6, 73.9 | 0.064, 0.061, 0.066 |
| 24 | 27, 27, 27 | 21, 24, 19 | 4.31 to 4.40 | 4.70 to 4.94 | 3.78 to 3.81 | 68.6, 62.2, 74.0 | 0.065, 0.057, 0.072 |
| 26 | 29, 29, 29 | 21, 24, 19 | 4.33 to 4.43 | 4.68 to 4.93 | 3.75 to 3.79 | 68.6, 62.2, 74.1 | 0.065, 0.058, 0.072 |
| 28 | 30, 30, 30 | 21, 24, 20 | 4.16 to 4.25 | 4.48 to 4.73 | 3.82 to 3.84 | 69.0, 62.9, 74.1 | 0.067, 0.060, 0.067 |
| 30 | 31, 31, 31 | 22, 25, 21 | 4.22 to 4.33 | 4.47 to 4.74 | 3.88 to 3.90 | 69.0, 63.0, 74.2 | 0.063, 0.058, 0.063 |

Every N meets 3 to 6 MHz and 55 deg at every corner (bandwidth and phase_margin), and the integral zero lies at or below 0.072 fu (integral_zero, 0.25 or less). The bandwidth over fu is 1.53 to 1.56 at tt, 1.67 to 1.70 at ss and 1.37 to 1.38 at ff, as the design review's hand figures said (G1). The least margin is at ss, where the filter's poles fall, and the lowest bandwidth at ff. Within a band the bandwidth moves by up to 6% (ss, N = 30) between the lock code and the band's ends, which the trim, reading the secant step, does not see.

| Figure | tt | ss | ff | Row |
|---|---|---|---|---|
| Coarse-trim setting chosen | 3 | 3 | 3 | |
| Largest delta-sigma sideband, code fractions 1/256 to 1/2, band 31, N = 30 (dBc) | -49.3 at 3/128 | -50.2 at 5/256 | -49.2 at 1/32 | -45 or less (own row, ds_sideband) |
| Lock gear after its entry, 20 us at every N: returns to the fast gear | 0 | 0 | 0 | 0 (own row, gear_returns) |
| Early share of the 256-cycle windows after the entry, over every N | 0.36 to 0.60 | 0.39 to 0.61 | 0.38 to 0.59 | 0.1 to 0.9 for two windows in a row returns the gear |
| Both windows before the lock gear is asked for count N within one with a share of 25 to 75%, every N | yes | yes | yes | own row, lock_before_entry |
| CPU minutes of the bench | 3.53 | 3.26 | 3.84 | 10 over the three corners (plan) |

The delta-sigma's worst tones fall near 5 to 8 MHz, where the loop's rejection is least. The gear's window shares show the lock gear settling within two windows of its entry at every N, so the residue of the settling run's window (design review, G4) does not reach the lock detector's rule.

### Model against the transistor loop (loop bench, CI runs of commits 5d706cb and aed8486)

The loop bench builds the model from its own fitted parameters and runs it through the settling run's start and steps (Loop model, Agreement with the transistor loop). Both runs gave the figures below, to the digits shown. The phase errors are averaged over 8 reference cycles; the phase step's difference is a share of the 150 ps displacement, the frequency step's a share of the settling run's peak.

| Figure | tt | ss | ff | Row |
|---|---|---|---|---|
| Proportional currents under switching at 250 MHz, up and down (uA) | 4.756, 4.707 | 5.848, 5.703 | 4.550, 4.510 | |
| The same at DC (uA) | 4.766, 4.680 | 5.876, 5.669 | 4.542, 4.487 | |
| Sampler threshold of the settling run, from its decisions (ps) | 3.26 | 5.12 | 2.04 | |
| Decision point of the detector bench's deck with the settling run's shunt (ps) | 1.40 | 1.82 | 0.90 | |
| Phase-step response, largest difference | 3.49% | 3.44% | 3.26% | 20% or less (phase_step_agreement) |
| Frequency-step response, largest difference | 20.22% (missed, signoff/pending) | 4.02% | 11.47% | 20% or less (frequency_step_agreement) |

![agreement](agreement.png)

The plot is made by doc/plots.py from the loop bench's tt run in the CI run of commit 5d706cb. At tt the two runs take the same decision and the same code at every cycle up to 12 cycles after the frequency step. There the model's phase lies 1.7 ps above the settling run's at a turning point of the acquiring limit cycle, one decision differs, and the codes then stay half a fine LSB apart, which gives the 20.2%. The 1.7 ps builds up from about 0.25 MHz of ring frequency, under the solver's own operating-point spread (signoff/pending, frequency_step_agreement).

## Power

The plain transistor twin draws 0.946 mW at tt, 0.916 mW at ss and 1.041 mW at ff at 7.5 GHz in lock, counting N in every period, the output buffer and its 20 fF load included (loop bench, schematic, CI run of commit aad06b2 above). The divider bench prints the divider's power at each point: 44.3 uW (tt), 40.2 uW (ss) and 51.5 uW (ff) at M = 15 and 7.5 GHz (CI run of commit aad06b2).

The logic's power comes from the flow, which is not built yet.

## Jitter, spur and area

Jitter is an estimate from simulated sensitivities and device noise, not a noise simulation: ngspice's devices are silent in transient. Each source's density comes from .noise at frozen bias points on the kit's default BSIM-CMG noise coefficients, flicker included, and reaches the output through the ring's impulse sensitivity or its measured sensitivity to the control voltages and then the loop's linear form (Jitter by source, doc/jitter.md). The reference is taken as ideal, and the divider, detector and sampler are not counted. The table is from the model bench in the clean-clone CI run of commit f98b634 (2026-12-25), at N = 30 in band 31 at the lock code, model on schematic measurements; the spur is the loop bench's plain transistor twin in the same run, schematic.

| Figure | tt | ss | ff | Specification |
|---|---|---|---|---|
| Integrated jitter, 1 to 125 MHz | 20.18 ps | 17.12 ps | 21.09 ps | 5 ps or less (missed, signoff/pending) |
| Bias, through nbias and the standing chain | 17.77 ps (77.5%) | 14.90 ps (75.8%) | 18.69 ps (78.6%) | |
| Standing chain | 6.90 ps | 5.83 ps | 7.16 ps | |
| Control diode, mirror and PMOS reference | 5.77 ps | 5.06 ps | 5.83 ps | |
| Ring devices, white | 2.63 ps | 2.90 ps | 2.53 ps | |
| Ring devices, flicker | 0.27 ps | 0.30 ps | 0.23 ps | |
| Proportional path | 1.43 ps | 1.18 ps | 1.51 ps | |
| DAC units and their sink-gate reference | 0.57 and 0.69 ps | 0.46 and 0.54 ps | 0.55 and 0.66 ps | |
| Filter resistors | 0.95 ps | 0.97 ps | 0.78 ps | |
| Delta-sigma of the fine segment | 0.053 ps | 0.040 ps | 0.065 ps | |
| Bang-bang limit cycle (deterministic, noiseless event form) | 0.035 ps | 0.028 ps | 0.087 ps | |
| Phase noise, sum, at 1 MHz | -69.8 dBc/Hz | -71.2 dBc/Hz | -69.4 dBc/Hz | |
| Ring sensitivity to ctrl and pgate | 69.6 and -41.4 GHz/V | 46.1 and -23.9 GHz/V | 93.8 and -59.9 GHz/V | |
| Reference spur | -46.66 dBc | -53.54 dBc | -38.66 dBc | -35 dBc or less |

The control path sets the jitter at every corner: the bias's current noise reaches the ring multiplied by the standing chain's mirror ratio and unfiltered, as Design review, E9 warned. The ring's own devices give under 3 ps. The mend belongs to the control path's work (signoff/pending, jitter).

![Phase noise by source at ff](phase_noise.png)

Phase noise by source at the output at ff, the worst corner, N = 30 (model bench, CI run of commit f98b634, `python3 doc/plots.py --skip-tuning --model <run folder>/model/ff --model-corner ff`), model estimate on schematic measurements.

Area is not estimated yet, since nothing is drawn.

## Wire load

The study with every wire load doubled has not been run yet.
