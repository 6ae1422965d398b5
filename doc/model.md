# Loop model

The loop model (onadcclock/model.py) is a sampled model of the PLL built from the blocks' measured parameters at one corner. Its event form steps the loop from edge to edge of the reference and the feedback clock, with the ripple filter integrated exactly over each interval, and its linear form gives the open-loop gain, crossover, closed-loop bandwidth and phase margin from the same parameters. The model bench (benches/model.py) measures the blocks at its corner and prints the model's figures, and the loop bench builds the same model from its own fitted parameters and compares it with the settling run.

## Event form

| Part | Model | Parameters |
|---|---|---|
| Detector | RS latch, set at each reference edge and reset at each fb edge, so its duty is a sawtooth of phase over 2 pi and a wrong multiple of the reference gives a non-zero mean | none |
| Proportional path | +Ip up while the latch is set, -Ip down while it is reset, into the filter's input | Ip up and down at the trim code, switched at 250 MHz with duties of 0.45 and 0.55 |
| Filter | Cfirst at in, Rfirst to middle, Csecond at middle, Rsecond and the control diode's 1/gm to the control node | netlist values with the corner's factors; 1/gm from the ring runs' control voltage against current |
| DAC | the current into the control diode at full code, less the coarse and fine sink units that the code leaves on, entering at the middle node | DC table at each coarse-trim setting |
| Ring | frequency against the diode current, straight lines through the measured points of the band, carried on along the end slopes | ring runs at codes 0, middle and full (model bench) or the loop bench's five fitted codes |
| Divider | fb one fb delay after the ring has made N more cycles, mid one mid delay after it has made M more | delays from the ring edge that retimes each, at N = 30 |
| Sampler | samples the latch at the mid edge plus the decision point | decision point of the detector and sampler (model bench), or the settling run's own threshold (loop bench) |
| Integrator | onadcclock/integrator.py, bit for bit with rtl/integrator.sv, clocked on fb with the sampler's last decision; the lock gear's request reaches it one fb edge after it is made, as through a flop on fb; its code reaches the sinks 60 ps after fb | preset, acquiring and lock steps |

Between two edges every input current is constant. The filter's state is held in its two modes, so the state after an interval h is exp(p h) times the mode plus its forced part, and the diode current's integral over the interval is exact. The ring's phase over the interval is f(I0) h + Kf(I0) (integral of I - I0 h), with I0 the diode current at the interval's start. A retiming edge inside an interval is found by Newton's method on that phase.

## Linear form

With phase error phi in radians at the reference, the latch's mean current is Ip phi / pi. The bang-bang integral path, linearised at a sampler jitter sigma of 1 ps, moves the code by lock step / 1024 of a fine LSB a cycle times its mean decision, which for a timing error dt is sqrt(2/pi) dt / sigma. In current it is a ramp of G phi, with G = I_LSB (lock step / 1024) sqrt(2/pi) / (2 pi sigma) in A/s a radian, into the middle node. The open-loop gain is

L(s) = 2 pi Kf / (N s) exp(-s tau) (Hin(s) Ip / pi + Hmiddle(s) G / s),

where Hin and Hmiddle are the filter's transfers from a current at in and at middle to the diode current, Kf is the ring's gain at the lock code and tau = T/2 = 2 ns is the detector's delay: the latch's output is a pulse-width modulation of the phase, whose mean lags the phase by half a reference period. The phase margin is 180 deg plus the phase of L where |L| = 1, and the bandwidth is the -3 dB frequency of L / (1 + L). Without the filter's poles and the delay the proportional loop crosses unity at fu = Ip Kf / (pi N), and the integral zero lies at fz = G / (2 Ip).

## Gain trim

The logic sets the proportional trim from the band's counted step and N alone, because a trim code is one copy of a DAC coarse unit, FINE_PER_COARSE = 16 fine codes of the band:

trim = round(2.7 MHz pi N / (16 df)), limited to 1 to 63,

where df is the band's counted frequency a DAC code, (f(full code) - f(code 0)) / 1488. Ip Kf is then near the code times 16 df, and fu near 2.7 MHz. The filter's poles and the integral zero lift the closed-loop bandwidth above fu, to about 1.36 fu at ff, 1.53 fu at tt and 1.69 fu at ss (design review, G1), so aiming fu at 2.7 MHz places every corner inside 3 to 6 MHz. Within a band the ring's gain moves along its curve while the trim reads the secant step, so the model bench prints bandwidth and phase margin at the lock code and at both ends of the band's DAC range.

## Model bench

The model bench measures at its corner, through the netlists that signoff supplies:

| Measurement | Where |
|---|---|
| Coarse-trim search | ring runs from the lowest setting upward, as the start-up logic makes them |
| Standing current, DAC units and proportional units | DC at every coarse-trim setting |
| Ring against control current | every band at codes 0, middle and full at the chosen setting, and at codes 0 and full at the lowest and highest settings |
| Band for each N | the band whose mid-code frequency lies nearest N times the reference |
| Proportional current | switched at 250 MHz, duties of 0.45 and 0.55, at each trim code that the gain trim picks over N |
| Divider delays | a transistor run of the prescaler and divider at N = 30 |
| Decision point | the detector and sampler, by bisection |
| Filter | netlist values with the corner's factors |

It then prints, for every N from 16 to 30, bandwidth_mhz and phase_margin_deg at the lock code and at both ends of the band's DAC range, the integral zero over the crossover (integral_zero_ratio, the largest of the three), the largest delta-sigma sideband over code fractions from 1/256 to 1/2 at band 31 with N = 30 (ds_sideband_dbc and the fraction where it falls), and the lock gear's balance after its entry: the model runs from a preset start with the reference displaced by 150 ps, the lock gear is asked for after two windows of 256 cycles, and the early share of every 256-cycle window over the 20 us after the entry is printed with the number of returns to the fast gear under the lock detector's rule (two windows in a row outside 10% to 90%), gear_returns.

The delta-sigma's pattern at a code fraction k/1024 is the first-order modulator of the integrator held at that fraction. A fine unit held over each reference period gives, for its Fourier coefficient c at offset fm, a frequency deviation Kf 2|c| sinc(fm T) I_fine |Hmiddle(fm)| / |1 + L(fm)| and sidebands of that deviation over 2 fm. Tones at multiples of the reference belong to the reference spur and are left out.

## Agreement with the transistor loop

The loop bench builds the model from its own fitted ring, the stand-in's DAC currents about the preset, the filter at its corner and the divider's delays, and runs it through the settling run's preset start, 150 ps displacement and 500 ppm reference step at cycle 40, on the reference edges at the detector's input. Two of the model's parameters are measured as the settling run sees them. The proportional currents come from the proportional path switched at 250 MHz with duties of 0.45 and 0.55, because at a duty of one half the switched path's mean current is about half of what the DC up and down currents give (25 against 43 nA at tt), which moves the lock code by two fine codes. The sampler's threshold is the settling run's own, bracketed by its decisions (the largest offset of reference from mid that it took as early and the smallest it took as late, 0.1 to 0.2 ps apart), because with the run's behavioural mid edge its sampler decides 1.1 to 3.3 ps from the detector bench's decision point, found with transistor dividers. The settling run holds its code lines at the preset through the operating point, so that it starts from the state the model starts from (Design failures, loop). Both phase-error responses are averaged over 8 reference cycles. phase_step_error_pct is their largest difference from the first edge to the step, as a share of the displacement. frequency_step_error_pct is their largest difference over the 40 cycles from the step, each taken against its own mean over the 8 cycles before it, as a share of the bench's peak.

## Closed forms

The tests in tests/test_model.py hold the model to these.

| Case | Closed form |
|---|---|
| Filter step response | A current step I into in gives a diode current I (1 - (p2 exp(p1 t) - p1 exp(p2 t)) / (p2 - p1)), where p1 and p2 are the roots of s^2 C1 C2 R1 R3 + s (C1 R1 + C1 R3 + C2 R3) + 1, R3 = Rsecond + 1/gm. Its integral is I (t - (p2 (exp(p1 t) - 1) / p1 - p1 (exp(p2 t) - 1) / p2) / (p2 - p1)). |
| Proportional crossover | Without the filter's poles and the delay, the crossover is fu = Ip Kf / (pi N) and the phase margin 90 deg. |
| Pure integrator | The ring alone contributes -90 deg at every frequency, and the integral path multiplies the proportional loop by 1 + fz / (j f). |
| Phase step, proportional loop | Each reference cycle removes 2 pi fu T of the remaining phase error, so after k cycles the error is (1 - 2 pi fu T)^k of the step. |
| Latch at a wrong multiple | With fb at twice the reference and the reference edge at a share x of the period after an fb edge, the duty is (0.5 - x mod 0.5) mod 0.5, not one half; at the right multiple it is 1 - x. |
| Integral zero at ss (design review, H1) | fu 3.05 MHz, poles at 10 and 21 MHz, 2 ns of delay and the zero at fu / 4 leave 48 to 51 deg; the proportional loop alone has 63 to 66 deg. |
