# Jitter by source

The integrated jitter is an estimate from simulated sensitivities and device noise. ngspice's devices are silent in transient and it has no periodic noise analysis, so no transient here carries noise. Each source's density is taken from .noise at frozen bias points, carried to the ring's phase through a measured sensitivity, and shaped by the loop's linear form (Loop model). The kit's model cards set no noise parameters, so the BSIM-CMG default coefficients apply, flicker included, and every figure depends on them. The reference is taken as ideal. The divider, detector and sampler are not counted yet.

Every spectrum is single-sided. Phase noise is given as L(f) = S_phi(f) / 2 in dBc/Hz, and jitter as the rms of the phase from 1 to 125 MHz over 2 pi f0.

## Sources

| Source | Density | Into the ring | Through the loop |
|---|---|---|---|
| Ring, thermal and flicker | each inverter and starving device's drain current at 16 bias points over a cycle, white plus flicker | the impulse sensitivity of its drain node less its source node, from charge kicks | high-passed, 1 / (1 + L) |
| Control mirror (control diode, mirror and PMOS reference) | .noise of the control path at the lock point, the devices' own contributions | the ring's measured frequency sensitivity to ctrl and pgate | high-passed |
| Standing chain, bias, DAC units, proportional units, filter resistors | the same .noise | the same, through the filter and the diode as the circuit has them | high-passed |
| Delta-sigma of the fine segment | first-order quantisation of one fine unit at 250 MHz, held a period | the filter's middle node and the ring's gain at lock | high-passed |
| Bang-bang limit cycle | the noiseless event form in the lock gear, its phase error's spectrum | | deterministic, counted apart |

A noise that enters ahead of the ring's integration is passed to the output phase by 1 / (1 + L(f)), with L the open-loop gain of the linear form at 1 ps of sampler jitter. The proportional path's units switch at 250 MHz; their density is the mean of the two states.

## Ring noise through the impulse sensitivity

A charge q pushed into a node at a fraction x of the cycle delays every later edge by h(x) q, where h in s/C is the node's impulse sensitivity. A channel current i flows from drain to source, so a device's sensitivity is h(drain) less h(source), with the rails at zero. The excess timing is then the integral of h(x(t)) i(t), and for offsets far below the carrier

S_tau(f) = <h^2 S_white> / (2 pi f)^2 + <h sqrt(K)>^2 / (f (2 pi f)^2),

where S_white(x) is the white density and K(x) the flicker coefficient (S = K / f) at each bias point and < > is the mean over the cycle. A slow noise sees only the sensitivity's mean, which is why flicker enters through <h sqrt(K)>. The phase is S_phi = (2 pi f0)^2 S_tau.

The kicks are 4 ps triangles of 0.75 uA times the period (0.1 fC at band 31), one every four cycles, pushed into phase1, top1 and foot1 at 12 fractions of the cycle, in one transient at 200 steps a cycle (trap) after 20 settling cycles. The other stages' functions are the first stage's a third of a cycle on: phase2 lags phase1 by two thirds of a cycle and phase3 by one third. A kick of zero charge still moves the edges by up to 6% of the largest response, where the kick's corners break up the step, so zero-charge kicks at the same fractions are taken off every response. Half and double charge at six fractions check the linearity.

| Node | Band 31, 7.41 GHz: rms (s/C) | mean (s/C) | Band 7, 3.07 GHz: rms (s/C) | mean (s/C) |
|---|---|---|---|---|
| phase1 | 1301 | +134 | 1283 | +114 |
| phase2 | 1297 | +75 | 1282 | +76 |
| phase3 | 1321 | +114 | 1294 | +97 |
| top1 | 770 | -167 | 821 | -229 |
| top2 | 827 | -215 | 832 | -246 |
| top3 | 830 | -207 | 832 | -241 |
| foot1 | 913 | +347 | 922 | +341 |
| foot2 | 916 | +316 | 919 | +335 |
| foot3 | 857 | +251 | 921 | +330 |

The table is from the first version of onadcclock/isf.py, which kicked all nine nodes with 24 kicks each and no zero-charge correction, by hand at tt, setting 3, band 31 at code 1030 and band 7 at code 736 (2026-12-25), schematic. Its two bands agree within 10%, and every stage agrees with the first a third of a cycle on within 2.5% for the phases and 5% for top and foot, which is why the model bench kicks the first stage only. The phase nodes' function is bipolar, about +2150 s/C just before the node's falling crossing and -2130 s/C just before its rising one; top is mostly negative and foot mostly positive. The mean, which sets the flicker's upconversion, is a small difference of large lobes and moved from 98 to 179 s/C at phase1 with the way the zero-charge error is taken off.

## Control path

A source in the control path moves the ring's frequency through the control voltages. The ring's sensitivities to ctrl and pgate (Hz/V) are measured by moving each with an ideal source, and .noise of the control path at its lock point, with the frequency as its output, gives each device's frequency density S_f in Hz^2/Hz, through the filter, the diode and the mirror as built. The phase is S_phi = S_f / f^2.

## Checks

| Check | Closed form | Test |
|---|---|---|
| The integral of a 1/f^2 ring behind a first-order loop | S = a / (f^2 + fc^2), integral (a / fc)(atan(f2 / fc) - atan(f1 / fc)) | tests/test_jitter.py |
| Flat phase noise over the band | sigma_t = sqrt(S0 (f2 - f1)) / (2 pi f0) | tests/test_jitter.py |
| A sine sensitivity | white noise at half the power of a constant one, no flicker | tests/test_jitter.py |
| Delta-sigma quantisation | 2 (2 pi f / fs)^2 / (12 fs) far below the clock, and 2/12 of a code squared over half the clock without the hold | tests/test_jitter.py |
| The charge kicks' sensitivity | an LC tank of amplitude A: h = sin(theta) / (w C A) | tests/test_isf.py |
| Current noise through a frequency sensitivity | S_f = K^2 S_i, S_phi = S_f / f^2 | tests/test_devicenoise.py |
| The .noise sensing chain | a resistor's 4kT/R | tests/test_devicenoise.py |

## Results

The model bench prints jitter_rms_ps at N = 30 in band 31 at the lock code, at tt, ss and ff, with each source's phase noise at 100 kHz, 1 MHz and 10 MHz and its rms share. The figures, with the reference spur beside them, are in the onadcclock datasheet (Jitter, spur and area), from the clean-clone CI run of commit f98b634. At every corner the estimate is about four times the 5 ps of the specification, and the bias's noise, through nbias and the standing chain's mirror ratio, is three quarters of its power. The ring's own devices give 2.5 to 2.9 ps white and under 0.3 ps flicker. Kicked with half and double charge, the ring's sensitivity stays within 6.3% of linear (isf_linearity_error, 5.1 to 6.3% over the corners).

A model bench run costs 3.9 to 4.4 CPU minutes of noise runs a corner in that CI run: the kicked transients with their probes 2.9 at tt, the ring's bias points 0.4, the sensitivity runs 1.0 and the .noise decks 0.1.
