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
