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
