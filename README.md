# onadcclock

onadcclock is the sampling-clock PLL of a time-interleaved ADC on ASAP7. It multiplies a 250 MHz reference by N = 16 to 30 (even), giving 4.0 to 7.5 GHz in 500 MHz steps from a 0.7 V supply, and drives the ADC's sampler (20 fF) through an inverter buffer. It is a pre-layout design on the kit's predictive models: every analog block is a transistor-level SPICE subcircuit, and the logic that calibrates and watches the loop (pll_control) is synthesisable SystemVerilog.

## Block diagram

```
 ref -->[ detector ]--q, qb--+-->[ proportional ]-->[ filter: in -Rfirst- middle -Rsecond- out ]--> ctrl -->[ oscillator ]--phase3-->[ buffer ]--> clk_out
         RS latch            |    +/-Ip, trim                          ^                     ^         3-stage ring,                     20 fF
          ^                  |                                         | units               | standing    32 bands   | phase1    | phase2
          |                  +-->[ sampler ]--early-->[ integrator ]-->[ dac: 91 coarse + 32 fine sinks, 3-bit trim ]  v           |
          |                        ^ mid              (logic, on fb)                                          [ prescaler /2 ]     |
          |                        |                                                                                |              |
          +------- fb -------------+-------------------------[ divider /8..15, fb and mid retimed on phase2 ]<-------+--------------+
                                  bias: constant-gm of unit devices, feeds the DAC; the proportional trim units copy the DAC's coarse unit
 logic (pll_control, on ref and fb): sequencer, coarse-trim and band search, gain trim, lock detector, registers, integrator, band steps
                                     drives band, coarse trim, m, the proportional trim and enable, and the DAC's sink lines
```

## Results

Figures at the typical corner (tt: 0.70 V, 25 C) and N = 30, from the clean-clone CI run of 2026-12-25 on commit f98b634 on 8 cores, run as `env -i PATH=/usr/local/bin:/usr/bin:/bin HOME= PDK_ROOT=/opt/pdk CI=true bash .ci/run`, so with Debian's own python3 and an empty HOME. It exited 0 with SIGNOFF OPEN, 58 of 71 specification items passed, both planted faults caught and every miss in signoff/pending, and took 29.5 minutes wall and 145.9 CPU minutes, within CI's 40 and 200. Each bench's CPU minutes over its three corners, against its line of the plan's CPU table: loop 67.4 (80), osc 7.8 (10), dac with its fault's reruns 2.6 (5), mismatch 6.5 (10), detector and divider 6.0 (10), model with the jitter runs and its fault's reruns 53.0 (18 for the model and the jitter runs, over; signoff/pending, model_cost), logic 0.01 (6). The same benches spread by up to a third in CPU between runs on this machine (loop 82.0 in the run of commit a9b1db5; signoff/pending, loop_cost). The analog figures are those of the earlier runs. The loop is locked at tt, ss and ff. "Schematic" means transistor-level netlists with wire loads and no layout; "model" means the Python loop model (onadcclock/model.py, [doc/model.md](doc/model.md)) on parameters that its bench measures on the schematic at the same corner; "RTL" means the logic in Icarus. The other corners and the crossings are in the datasheet, [doc/datasheet.md](doc/datasheet.md).

| Figure | tt | Specification or own row | Run | Source |
|---|---|---|---|---|
| Coarse-trim setting chosen by the search | 3 of 0 to 7 | | osc bench | schematic |
| Lowest band at DAC code 0 | 2.41 GHz | 4.0 GHz or less | osc bench | schematic |
| Highest band at DAC full scale | 7.73 GHz | 7.5 GHz or more | osc bench | schematic |
| Worst overlap of adjacent bands | 65.9% | 10% or more | osc bench | schematic |
| Fine DAC step at band 31, which the modulator toggles | 0.725 MHz (0.82 MHz at worst, fast-hot) | 1 MHz or less (own row) | osc bench | schematic |
| Sideband from 1 mV of 250 MHz supply ripple | -37.0 dBc (pushing -7.0 MHz/mV) | -41 dBc or less (own row, open) | osc bench | schematic |
| Drift of band 31 from 20 to 40 ns | 0.022 coarse LSB | 0.1 LSB or less | osc bench | schematic |
| Divider: count, mid interval and retiming, every M up to 11.5 GHz | 0 failures, 31.7 ps worst margin | 0 failures, 15 ps | divider bench | schematic |
| Decision point of detector and sampler | 0.46 ps | -5 to 5 ps (own row) | detector bench | schematic |
| Decision point, 3 sigma over 30 mismatch seeds | 4.32 ps | 15 ps or less | mismatch bench | schematic |
| DAC smallest and largest step over 30 mismatch seeds, each segment in its own LSB | 0.627 and 1.443 LSB (0.485 and 1.621 at ff) | 0.1 LSB or more, 2 LSB or less (own row) | mismatch bench | schematic |
| DAC smallest step without mismatch | 0.990 LSB (fine unit 13.2 nA, coarse 211 nA at setting 3) | 0.1 LSB or more | dac bench | schematic |
| Settling run (6 ps step, 0.1 fF on every node): count and early share in two acquiring windows of whole limit cycles, spread from half way through the lock gear's second stage, systematic phase error | counted, 0.51 and 0.52, 6.1 ps, 3.33 ps | within one, 0.25 to 0.75, 20 ps, 15 ps or less | loop bench | schematic |
| Transistor twins forked in lock: start, duty step, correction, decision flip, count | 0.0011 off one half, 1.00, 1.05, flip, 30 | 0.0125, 0.8 to 1.2, 0.7 to 1.3, flip, 30 | loop bench | schematic |
| Locked (all of the above) | yes (yes at ss and ff) | lock | loop bench | schematic |
| Reference spur, DAC sideband and power of the plain twin at 7.5 GHz | -46.7 dBc, -66.0 dBc, 0.941 mW | -35 dBc, -45 dBc (own row), 16 mW | loop bench | schematic |
| Proportional gain trim: Ip Kf / (pi N) against 2.7 MHz, trim code from the counted step alone | +2.84% (code 22; +1.33% at ss, +4.79% at ff) | within 7% (own row) | loop bench | schematic |
| Bandwidth after the gain trim, every N from 16 to 30 at the lock code and both ends of its band | 4.16 to 4.46 MHz (4.47 to 4.94 at ss, 3.75 to 3.96 at ff) | 3 to 6 MHz | model bench | model |
| Phase margin after the gain trim, every N, with the integral path at 1 ps of sampler jitter and 2 ns of delay | 68.5 deg or more (62.2 at ss, 73.9 at ff) | 55 deg or more | model bench | model |
| Integral zero over the proportional crossover, every N | 0.063 to 0.070 | 0.25 or less (own row) | model bench | model |
| Largest delta-sigma sideband over code fractions 1/256 to 1/2, band 31 | -49.3 dBc at 3/128 | -45 dBc or less (own row) | model bench | model |
| Lock gear over 20 us after its entry, every N: returns to the fast gear | 0 (window shares 0.36 to 0.60) | 0 (own row) | model bench | model |
| Model against the settling run: phase-step and frequency-step responses, largest difference | 3.49% and 20.22% (3.44% and 4.02% at ss, 3.26% and 11.47% at ff) | 20% or less (the frequency step missed at tt, signoff/pending) | loop bench | model against schematic |
| Logic: output bits unknown after reset, over 2000 reference cycles | 0 | 0 | logic bench (reset test) | RTL |
| Logic: reset to lock around a behavioural ring at N = 30 (search, trim, acquisition) | 47.4 us | 3 us (stretch row, for the model's cold starts) | `make rtl-test` (tests/rtl/test_pll_control.sv) | RTL with a behavioural ring |
| Logic: synthesis | 7033 generic cells, 1386 flops, no latch | | `make synth-check` (Yosys) | RTL |
| Integrated jitter, 1 to 125 MHz, an estimate from device noise on the kit's default coefficients through the ring's sensitivities and the loop | 20.18 ps (17.12 at ss, 21.09 at ff), three quarters of it the bias through the standing chain | 5 ps or less (missed, signoff/pending) | model bench | model |
| Cold starts | not built | no false lock in 200 cold starts | model | not built |

The loop bench (coarse trim and band by the start-up rules, a settling run with a fitted ring that qualifies lock in the acquiring gear and holds its spread in the lock gear, then transistor twins forked in lock from a calibration run) is part of signoff/onadcclock.toml and runs in CI at tt, ss and ff. Its runs merge each set of units that they hold alike into one device of their summed fins (onadcclock/merge.py), which is exact and cut the settling run's CPU 3.4 times. Its proportional path's trim units are copies of a DAC coarse unit on the DAC's sink gate, so the gain trim needs only the band's counted step. Its results are in the datasheet, [doc/datasheet.md](doc/datasheet.md), section Loop. The model bench measures every block at its corner, every coarse-trim setting at DC and the ring at the lowest, chosen and highest settings, and runs the loop model for every N; the loop bench runs the same model from its own fitted parameters through the settling run's steps and prints their agreement (datasheet, section Loop model).

Only `SIGNOFF PASS` on the last line of `signoff run` means signed off. The project is not signed off yet: every row still missed or not built is listed, with its reason, in [signoff/pending](signoff/pending), which CI prints.

## The technique

One two-state RS latch, set by the reference edge and reset by the feedback edge, serves both loop paths. Its duty cycle is a sawtooth of phase that ignores the input duty cycle. The proportional path steers +Ip while the latch is set and -Ip while it is reset, through a passive second-order ripple filter into the ring's control node, so it sets the bandwidth linearly. The integral path samples the same latch once a reference period with a sense-amplifier flop clocked at a mid-period edge, taken from the divider exactly M ring periods after the feedback edge, so the lock point is the mid-period point and the reference duty cycle stays out of it. A digital accumulator with two gears turns these early/late decisions into the current of a segmented DAC (coarse units that move only at the ends of a fine segment, which carries the delta-sigma) on the same node, so the integral path fixes the lock point while the proportional path alone sets the loop dynamics. The sampler is clocked through a replica of the latch's set path, so its aperture tracks the set delay at every corner.

## Set-up and use

The tools are those of this machine's image: ngspice 45 with OSDI, Icarus Verilog 13 (ngspice's d_cosim needs its runtime), Python 3, and the sign-off command `signoff`, which the project needs and does not ship. Yosys (read_slang built in) checks that the whole logic synthesises with no latch (`make synth-check`). The kit is ASAP7 under `$PDK_ROOT`. The set-up (`make setup`, run first by every target that runs Python) makes a virtual environment under build/venv from the machine's python3 with its system packages visible, and installs `requirements.txt` into it. On Debian it installs python3-venv from apt where python3 cannot make one. The make targets and `.ci/run` put build/venv/bin first on PATH, so the benches that `signoff` starts as `python3 benches/...` run in the same environment.

| Command | What it does |
|---|---|
| `make` | Sets up, then runs the loop bench at tt and prints its figures, with locked = 1 (20.7 CPU minutes at tt in the clean-clone CI run of commit f98b634, 24.6 in that of a9b1db5). It exits 1 today, because `signoff sim` fails the bench on its one missed row, frequency_step_agreement at 20.22% against 20 (signoff/pending). |
| `make test` | What CI runs (`.ci/run`, which also prints CI's wall and CPU minutes, and each bench's CPU minutes over its corners beside its line of the plan's CPU table, from the line that every bench run prints at exit): unit tests, the DAC generator check, every RTL testbench (`make rtl-test`), the logic's synthesis check (`make synth-check`), the co-simulation smoke test, then `signoff run` on every configuration in `signoff/`, and prints `signoff/pending`. |
| `make osc`, `make divider`, `make loop` | One bench at one corner (`CORNER=ss` and so on). Any bench: `signoff sim signoff/onadcclock.toml BENCH --corner tt`. |
| `make loop-full` | The whole loop on transistors at tt, with its cost. |

## Layout

| Folder | Contents |
|---|---|
| `blocks/` | One SPICE subcircuit a block, and `pll.sp`, the level above them. `dac.sp` is generated by `gen_dac.py`. |
| `rtl/` | The logic, one module a file under its top pll_control ([doc/logic.md](doc/logic.md)), and the integrator's co-simulation wrapper for the loop bench. |
| `benches/` | The oscillator, DAC, divider, detector, mismatch, model, loop and logic benches, run by `signoff` as command benches. |
| `onadcclock/` | Measurement and simulation code used by the benches, the loop model (`model.py`), the integrator's bit-exact mirror (`integrator.py`), the coarse-trim and band rules (`tuning.py`) and the bias start check (`biascheck.py`). |
| `tests/` | Unit tests of the measurement code and the model, the RTL testbenches (`rtl/`: one for each module, the whole logic around a behavioural ring, the reset test, and the integrator's trace against its mirror), the co-simulation smoke deck and a stand-in top level for the reset test's own check (`cases/`), and the planted circuit faults (`faults/`). |
| `signoff/` | The configuration, the locked limits and the pending list. |
| `doc/` | Datasheet, logic (`logic.md`), integrator (`integrator.md`), loop model (`model.md`), coarse trim and DAC (`trim.md`), design review, design failures, plots and their generator. |
