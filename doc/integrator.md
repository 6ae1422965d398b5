# Integrator

The integrator is the loop's bang-bang integral path. It is clocked by fb once a reference period, adds one step to its accumulator when the sampler decides early and subtracts one when it decides late, and drives the integral DAC's two segments, 91 coarse and 32 fine sink units, with a first-order delta-sigma of the accumulator. It acquires in a fast gear and, when the lock gear is asked for, enters it at a turning point of the acquiring limit cycle and shifts down in stages to the lock step.

## Ports and parameters

| Port | Direction | Function |
|---|---|---|
| fb | in | clock, the feedback edge |
| rst_n | in | asynchronous reset, active low |
| early | in | sampler decision, high raises the code |
| fine | in | request for the lock gear |
| hold | in | holds the accumulator and keeps the lock gear off, a level |
| load | in | loads load_code at this edge, one fb cycle |
| load_code[10:0] | in | code taken at a load, clamped to 1488 |
| raise | in | one stage back in the lock gear, one fb cycle |
| preset[6:0] | in | coarse code loaded at reset, 91 for any value above, held steady while rst_n is low |
| dac_code[10:0] | out | total code T after the delta-sigma, 0 to 1488 fine LSBs |
| coarse_code[6:0] | out | coarse code C, 0 to 91 |
| fine_code[5:0] | out | fine code F, 0 to 32, with T = 16 C + F |
| coarse_sink[90:0] | out | coarse sink enables, line i set when C <= i |
| fine_sink[31:0] | out | fine sink enables, line j set when F <= j |

| Parameter | Default | Meaning |
|---|---|---|
| ACQUIRE_STEP | 512 | acquiring step in units of 2^-10 fine LSB (1/2 fine LSB, 1/32 coarse unit) |
| LOCK_STEP | 1 | lock step in the same units (1/1024 fine LSB, 1/16384 coarse unit) |

The co-simulation wrapper integrator_cosim carries the integrator into ngspice through d_cosim. Its Icarus shim carries at most 32 bits a port, so the sink lines leave in four words. The wrapper ties hold, load and raise low. The instance lists the words highest first, so its output list reads f31 down to f0 and then c90 down to c0.

| Wrapper port | Direction | Function |
|---|---|---|
| din[3:0] | in | {fine, early, rst_n, fb} |
| dout3[31:0] | out | fine_sink[31:0] |
| dout2[26:0] | out | coarse_sink[90:64] |
| dout1[31:0] | out | coarse_sink[63:32] |
| dout0[31:0] | out | coarse_sink[31:0] |

| Wrapper parameter | Default | Meaning |
|---|---|---|
| PRESET | 48 | the integrator's preset |

## Accumulator and output

The DAC's code counts fine LSBs. A fine unit sinks one fine LSB and a coarse unit sixteen, so the total code is T = 16 C + F, with the coarse code C from 0 to 91 and the fine code F from 0 to 32, and T runs from 0 to 1488. A sink line at 1 turns its unit on, which removes current and lowers the frequency, so every line is set at code 0 and every line is clear at code 1488.

The accumulator has 11 integer and 10 fraction bits, so its unit is 2^-10 of a fine LSB, or 2^-14 of a coarse unit. It saturates at code 0 and at code 1488 with a zero fraction. Reset loads the coarse code named by the preset, clamped to 91, with the fine code at 16, so the accumulator starts at 16 preset + 16 with a zero fraction. The delta-sigma adds the fraction to a 10-bit residue every cycle and raises the total code by one on the carry, so while the accumulator holds, the mean code over a whole number of modulator periods equals it exactly.

The segments follow the total code with hysteresis. The fine code takes each change while it stays within 0 to 32, and the coarse code moves only when the fine code would pass an end of that range. Above 32 the coarse code rises by one and the fine code lands 16 lower, and below 0 the coarse code falls by one and the fine code lands 16 higher. A loop balanced at a transfer point therefore moves a coarse unit at the first crossing and none after it. The entry to the lock gear can move the code by up to 17 fine LSBs in one cycle, so where one unit is not enough the coarse code moves by as many as the fine range needs, and T = 16 C + F holds after every cycle. The codes and the sink lines are registered on fb.

## Gears

| Gear | Step (coarse unit a cycle) | Step (fine LSB a cycle) | Step (units) | At tt, band 31 (kHz a cycle) |
|---|---|---|---|---|
| Acquiring, and stage 0 of the lock gear | 1/32 | 1/2 | 512 | 381 |
| Lock gear, stage 1 | 1/128 | 1/8 | 128 | 95.2 |
| Lock gear, stage 2 | 1/512 | 1/32 | 32 | 23.8 |
| Lock gear, stage 3 | 1/2048 | 1/128 | 8 | 5.95 |
| Lock gear, stage 4 | 1/8192 | 1/512 | 2 | 1.49 |
| Lock gear, stage 5 (lock step) | 1/16384 | 1/1024 | 1 | 0.744 |

The last column is hand arithmetic, the step times band 31's DAC step at tt of 12.19 MHz (osc bench, CI run of commit a7e1cb3, 2026-12-23, schematic, in the onadcclock datasheet under Tuning). That step was measured on the 127-unit DAC, and this document takes it for a coarse unit here and below.

## Acquiring limit cycle

A bang-bang integral path around a linear proportional loop limit-cycles. The proportional path alone is a first-order loop with the time constant tau = 1 / (2 pi fu), 58.9 ns (14.7 reference cycles) at fu = 2.7 MHz. The integrator ramps the ring's frequency at r = s H / T hertz a second in the direction of its last decision, so the sampler's decision acts as a relay of amplitude r ahead of an integrator, the proportional loop and the integral path's delay (Csecond through Rsecond, about 7.8 ns at tt, and the cycle from a decision at mid to the code on the next fb edge). A relay's describing function, 4 r / (pi A), gives the phase error's fundamental amplitude at the limit cycle's frequency w:

    A = (4 / pi) r / (f_out w^2 sqrt(1 + 1 / (w tau)^2))

and the swing of the nearly triangular error is A / 0.81 each way. The period is set by tau and the delays, not by the step, and the swing is proportional to the step.

| Corner | DAC step at band 31 (MHz) | r at 1/32 coarse unit (Hz/s) | Limit cycle period, settling run (cycles) | Spread, estimate (ps) | Spread, settling run (ps) | Spread at 1/128 coarse unit, estimate (ps) |
|---|---|---|---|---|---|---|
| tt | 12.19 | 9.52e13 | 48.5 | 33.7 | 35.9 | 8.4 |
| ss | 10.65 | 8.32e13 | 55.2 | 37.0 | 38.4 | 9.2 |
| ff | 13.02 | 1.02e14 | 38.5 | 23.6 | 32.9 | 5.9 |

The periods and measured spreads are from hand runs of the loop bench's settling run, acquiring gear throughout, 200 cycles, on the working tree over commit c541fb0 (2026-12-23, /tmp/work/compare.py, not kept), whose spreads equal those of the CI run of commit 95941fe within 0.03 ps. The estimates take fu = 2.7 MHz at every corner and the measured period; the ff estimate is low because the ff trim leaves fu above 2.7 MHz.

So the acquiring gear cannot hold a phase spread of 20 ps at its step of 1/32 coarse unit (1/2 fine LSB), which the lock time needs. A spread of 20 ps would need about 1/64 coarse unit, which halves the acquiring speed, and the step is not chosen to suit a bench. The lock gear's stages hold less: stage 1 (1/128 coarse unit) would hold about a quarter of the acquiring swing once settled, but in the loop bench its 64 cycles are mostly spent removing the frequency error that stage 0 leaves (a swing of -11.8 to +8.5 ps at tt, -14.9 to +9.9 ps at ss), and from stage 2 (1/512 coarse unit) on the phase stays within 9 to 12 ps peak to peak (loop bench by hand on the working tree over commit c541fb0, 2026-12-23, in runs whose spread window began in stage 1; the CI run of commit 4649eba holds 6.3, 11.2 and 7.2 ps from stage 2 at tt, ss and ff). The loop bench therefore qualifies lock by the lock detector's criteria in two windows of the acquiring gear, asks for the lock gear as the lock detector does when it declares lock, and holds the 20 ps spread, which rules out a slipping loop, from the lock gear's stage 2 to the end of the run.

## Entry to the lock gear

The integrator acquires while fine is low. When fine is asserted during an acquiring limit cycle whose last swing lies within 2 coarse units (32 fine LSBs), it keeps its acquiring steps until the next turning point (a change of decision), where the phase crosses the decision point. At that edge the accumulator is moved to the middle of the swing that ends there, and the lock gear starts on the next cycle. The move is at most half the widest swing, 16 fine LSBs, and with a carry of the delta-sigma the code can jump by 17. If no turning point comes within 64 cycles of the last one, the wait ends there and the lock gear starts without a move. A swing wider than 2 coarse units is taken as a slew, and turning points older than 64 cycles are forgotten, so in both cases the lock gear starts at the request with the accumulator where it stands.

## Staged shift

The lock gear starts at stage 0 with the acquiring step. Its cycles are counted in stretches of 64, the first beginning with the gear's first cycle. A stretch is balanced when 16 to 48 of its 64 decisions are early, both ends included, which is the 25 to 75% share that the lock detector qualifies. After a balanced stretch the step is divided by 4 from the next cycle on, and at stage 5 it stops at the lock step, so the last division only halves it. After an unbalanced stretch the step is kept. The next stretch starts at once in either case. The lock step is therefore reached 5 stretches (320 cycles, 1.28 us) after the entry at the earliest. Lowering fine returns the integrator to the acquiring gear, and a later request starts again at stage 0 with an empty stretch. Reset does the same.

The stages are needed because the entry leaves a frequency error that one hand-off to the lock step would keep for a long time. An error of 0.1 coarse unit takes 1638 cycles at 1/16384 coarse unit a cycle, and the proportional path holds it as a static phase error meanwhile, so the early share stays one-sided. A stretch balances only when its step has removed the error that it can resolve, so each division leaves the next step an error near the previous step, four of its own, which it removes well within a stretch.

## Lock step

The lock step follows one rule. Linearised at 1 ps rms of sampler jitter, the integral zero must lie at a quarter of the proportional crossover or lower at every corner, band and N. More jitter lowers the bang-bang gain and the zero with it, so 1 ps is the worst case.

The gain trim sets the proportional crossover fu = Ip Kf / (pi N) near 2.7 MHz within 15%, for a closed-loop bandwidth of 1.3 to 1.7 fu (onadcclock architecture, Loop design). A phase error of dt seconds at the detector is 2 pi f_ref dt radians, so the proportional path moves the ring by

    K_p = 2 pi N f_ref fu

hertz per second of phase error. At N = 30 and fu = 2.7 MHz this is 127 kHz/ps, and at fu = 2.9 MHz it is 137 kHz/ps, 2% below the 139 kHz/ps of Design review of the architecture (Review of the corners work), which corresponds to 2.95 MHz. With Gaussian jitter sigma, a decision of +-1 has the mean erf(dt / (sqrt(2) sigma)), whose slope at the lock point is

    K_bb = 2 / (sqrt(2 pi) sigma) = 0.798 per ps at sigma = 1 ps.

A step of s coarse units on a DAC of H hertz per coarse unit then gives the integral gain K_i = K_bb s H in hertz a cycle per second of phase error, and with the reference period T = 4 ns the integral zero lies at

    f_z = K_i / (2 pi K_p T),   f_z / fu = K_bb s f_ref (H / f_out) / (4 pi^2 fu^2),

where f_out = N f_ref. The ratio is set by the DAC step's share of the output frequency and by fu, not by N itself, because the gain trim holds fu over N.

Every figure in the table is hand arithmetic. K_i and f_z are at tt with fu = 2.7 MHz. The columns with fu 15% low use 2.30 MHz. The DAC steps at band 31 are from the osc bench in the CI run above (12.19 MHz at tt, 14.12 MHz at fast-hot, the largest of the corners and crossings) and from the trim study's hand runs (15.2 MHz at ff, in Coarse trim, band choice and integral DAC, under Integral DAC), all schematic and all at 7.5 GHz (N = 30). The last column is the estimate for any band and N derived below.

| Lock step (coarse unit) | Lock step (fine LSB) | K_i at tt (kHz/ps a cycle) | f_z at tt (MHz) | f_z / fu at tt | tt, fu 15% low | fast-hot, fu 15% low | 15.2 MHz at ff, fu 15% low | any band and N, fu 15% low |
|---|---|---|---|---|---|---|---|---|
| 1/256 | 1/16 | 38.0 | 11.9 | 4.40 | 6.09 | 7.05 | 7.59 | 8.16 |
| 1/2048 | 1/128 | 4.75 | 1.49 | 0.550 | 0.761 | 0.882 | 0.949 | 1.02 |
| 1/4096 | 1/256 | 2.37 | 0.743 | 0.275 | 0.381 | 0.441 | 0.475 | 0.510 |
| 1/8192 | 1/512 | 1.19 | 0.371 | 0.138 | 0.190 | 0.220 | 0.237 | 0.255 |
| 1/16384 (chosen) | 1/1024 | 0.594 | 0.186 | 0.069 | 0.095 | 0.110 | 0.119 | 0.127 |

With fu = 2.9 MHz at tt the same arithmetic puts the zero of 1/256 at 11.1 MHz and gives 0.477 for 1/2048, and 1/2048 gives 0.949 at 15.2 MHz with fu 15% low. These agree with the 11 MHz, 0.47 and 0.95 of Design review of the architecture (Review of the revised plan).

### Other bands and N

A lower band's DAC step is smaller in hertz, roughly in proportion to its frequency, but K_p falls with N in the same proportion. A lower band therefore stands where its step's share of the output frequency stands, and it is not safer by the ratio of frequencies. Two effects raise that share above the N = 30 case.

- At N = 30 the output lies near codes 102 to 105 of the 127-unit DAC in band 31 at tt, ss and ff (from the CI run's band 31 figures), above the band's middle, where the share is smaller. An output at a band's middle sees 22.0% at tt against 20.6% at 7.5 GHz. The band choice places the output within half a band spacing of the chosen band's middle code, and with overlaps of 72 to 81% (CI run) that is at most 14% of the band's span, about 3.5% of the frequency, below it.
- Band 0 spans 22.1% of its frequency against band 31's 20.2% at ss, and 23.7% against 21.6% at slow-cold, about 10% more (the trim study's hand runs, schematic, in Coarse trim, band choice and integral DAC, under Measured ranges). Those runs predate the bias's drain equaliser, and the CI run measures band 31's step only.

Band 31 at fast-hot spans 24.3% of its middle frequency. Below the middle by 3.5% and 10% larger in a lower band, that becomes 27.7%, and the ratio grows in proportion, which gives the last column. The trim study's 25.7% at ff becomes 29.3% in the same way, 0.270 at 1/8192 and 0.135 at 1/16384.

### Choice

A step of 1/8192 coarse unit meets the rule at N = 30 at every corner and crossing of the CI run (0.220 at most), but not for every band and N (0.255, and 0.270 from the trim study's ff step). The lock step is therefore 1/16384 coarse unit, which is 1/1024 fine LSB and needs 10 fraction bits below the fine LSB. Its largest ratio in any of these estimates is 0.135, so the rule holds with a margin of 1.85 for the bands that no run has measured. It also puts the zero at 0.11 to 0.14 of the crossover at the worst corner, near the tenth that the phase margin target of 59 degrees assumes (Design review of the architecture, Review of the revised plan). One fixed step serves every band and corner, so no step is scaled per band from the gain trim's hertz per code. At the other extreme (ss, 10.65 MHz, fu 15% high) the ratio is 0.045. The lock step corrects the ring by at most 744 Hz a cycle at tt, 186 MHz/ms with every decision one way.

The loop model is not built yet, so no ratio here comes from it. The loop bench's settling run enters the lock gear and runs its stages 0 to 2 on transistors (CI run of commit 4649eba, Loop in the onadcclock datasheet); the lock step itself (stage 5) is reached only after about 320 cycles of the lock gear, beyond the run.

## Hold, load and raise

The logic's top level drives three more inputs on fb. With all three low the integrator behaves as the sections above describe.

While hold is high the accumulator takes no step and the lock gear's entry makes no move. The turning-point state is cleared (have_peak, have_trough, waiting and quiet), and locking is low, so the stage, the stretch and its early count reset as they do when fine is low. The delta-sigma keeps running, so over whole modulator periods the mean code equals the held accumulator. A hold released with fine high starts the lock gear at stage 0 at once and without an entry, because the request is then not new.

A load is one fb cycle long. At its edge the accumulator takes load_code, clamped to 1488, with a zero fraction, and the residue and the turning-point state are cleared, which also ends a wait for a turning point. The load wins over the step, the hold and the entry's move. Unlike a step, it reaches dac_code and the segments on its own edge, with the coarse code moved by as many units as the fine range needs, so the band stepper can time a band change from the edge that moves the code. The stage, the stretch and its early count keep their values at that edge, so the lock gear is where it was after a band step, and the decision of the load cycle is not counted.

A raise is one fb cycle long. In the lock gear above stage 0 it lowers the stage by one, which multiplies the step by 4 from the next cycle, and starts a new stretch with an empty early count. At stage 0, while acquiring, during a wait and while held it has no effect. A raise at the edge of a load still lowers the stage.

## Verification

`make rtl-test` runs the RTL testbench in Icarus. It checks both gears' step sizes with known ramps (32 acquiring steps and 16384 lock steps each make exactly one coarse unit, 16 fine LSBs) and exact code sums, the delta-sigma's code pattern and mean at parked fractions, next to both rails among them, and the code's tracking of the accumulator over random decisions. It holds both rails in both gears, with every sink line set at code 0 and clear at code 1488, and clamps a partial step at each. It checks the entry at a turning point in each of its cases and at the widest swing, where the code jumps by 17 fine LSBs, the first shift exactly 64 cycles after each entry, every stage's step over a stretch, the balance limits (15 and 49 early keep the step, 16 and 48 shift it), the restart at stage 0 after a dropped request and after reset, and the preset's clamp at reset. A balance held at either end of the fine range must move the coarse code once and then not again, and a ramp of 17 fine LSBs a cycle must move it by two units where one is not enough. On every cycle of every test a checker requires T = 16 C + F, sink lines that match C and F, and coarse moves no larger than the fine range needs.

onadcclock/integrator.py is the module's bit-exact mirror in Python, which the loop model clocks once a reference cycle. tests/test_integrator_mirror.py runs tests/rtl/integrator_trace.sv in Icarus on the same decisions and compares every register on every cycle: 20,000 cycles of random decisions and about 34,000 cycles of set cases (limit cycles at the swing and quiet limits, a request dropped during a wait, both rails, every stage down to the lock step, coarse transfers both ways) for five presets and step pairs, and a garbled trace must fail the comparison.

`make cosim-test` runs the integrator in ngspice through d_cosim with the preset at 40, acquiring for 200 cycles, and reads the code back from the sink lines in fine LSBs.

The RTL testbench also holds the code exactly through a hold of random decisions, in both gears and in a wait, lands loads at 0, 1488, 1489, 2047 and mid codes next to the transfer points with the residue cleared, and loads over an entry, in a wait and at stage 3, where the step stays 8 and the stretch ends 44 counted cycles later. It raises from stage 3 to stage 2's step over the next stretch, raises at stage 0 and while acquiring with no effect, and resets with all three inputs high. The mirror test adds 36,504 cycles with hold, load (random codes up to 2047) and raise in both gears for two presets and step pairs, and a trace with one hold, load or raise left out must fail.

| Check | Result on the working tree over commit 2f84dc0 (2026-12-25) |
|---|---|
| tests/rtl/test_integrator.sv in Icarus 13 | 112 passed, 0 failed |
| tests/test_integrator_mirror.py | 26 passed |
| `make cosim-test` | pass, code 656 at reset and 756 after 200 cycles, mean of the last 64 cycles 739.7491 against 739.75 |
| Yosys 0.69 (`read_slang`, `synth -top integrator`) | 1895 generic cells, no latch (1769 for commit 2f84dc0's module on the same Yosys) |
| Yosys 0.69 equivalence (`equiv_make`, `equiv_induct`) against commit 2f84dc0's module, hold, load and raise tied low | 573 of 573 equivalence cells proven, by hand, script not kept |
