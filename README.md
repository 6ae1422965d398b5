# onadcclock

onadcclock is the sampling-clock PLL of a time-interleaved ADC on ASAP7. It multiplies a 250 MHz reference by N = 16 to 30 (even), giving 4.0 to 7.5 GHz in 500 MHz steps from a 0.7 V supply, and drives the ADC's sampler (20 fF) through an inverter buffer. It is a pre-layout design on the kit's predictive models: every analog block is a transistor-level SPICE subcircuit, and the loop's integrator is synthesisable SystemVerilog.

## Block diagram

```
                 q, qb                       +--------------+     +--------+
 ref --+-->[ detector ]--+-->[ proportional ]--| ripple filter|--+  | buffer |--> clk_out
       |   RS latch      |     +/-Ip, trim     +--------------+  |  +--------+
       |                 |                                       v      ^ phase3
       |                 +-->[ sampler ]--early-->[ integrator ]-->[ dac ]--> ctrl -->[ oscillator ]
       |                        ^ mid             (logic, on fb)   127 units   3-stage ring, 32 bands
       |                        |                                                |  phase1   | phase2
       +--- fb <---[ divider /8..15 ]<---[ prescaler /2 ]<-----------------------+           |
                     retimed on phase2 <-------------------------------------------------------+
                                             bias: constant-gm, feeds the DAC and proportional path
```

## Results

Figures at the typical corner (tt: 0.70 V, 25 C) and N = 30, from the runs named. "Schematic" means transistor-level netlists with wire loads and no layout; "model" means the Python loop model, which is not built yet.

| Figure | tt | Specification | Run | Source |
|---|---|---|---|---|
| Lowest band at DAC code 0 | 3.19 GHz | 4.0 GHz or less | osc bench | schematic |
| Highest band at DAC full scale | 9.65 GHz | 7.5 GHz or more | osc bench | schematic |
| Worst overlap of adjacent bands | 37.7% | 10% or more | osc bench | schematic |
| Lock from the preset start | held (also at ss and ff) | held | loop bench, settling and transistor runs | schematic, settling run with fitted behavioural ring and dividers |
| Divide ratio counted on transistors | 30 | 30 | loop bench, transistor run | schematic |
| Systematic phase error | 1.96 ps | 15 ps or less | loop bench, settling run | schematic, fitted behavioural ring and dividers |
| Reference spur | -46.4 dBc (-37.8 dBc at ff) | -35 dBc or less | loop bench, transistor run | schematic |
| Power at 7.5 GHz, 20 fF load | 1.17 mW | 16 mW or less | loop bench, transistor run | schematic, logic excluded |
| Divider: count, mid interval and retiming, every M | 0 failures, 31.5 ps worst margin | own rows | divider bench | schematic |
| DAC smallest step without mismatch | 0.997 LSB of 188 nA | 0.1 LSB with mismatch | dac bench | schematic |
| Jitter, bandwidth, phase margin, cold starts | not estimated | 5 ps, 3 to 6 MHz, 55 deg, no false lock | model | not built |

The loop and DAC figures are from the `signoff run` of this version on a clean clone on 2026-12-22 (ss and ff in the datasheet, [doc/datasheet.md](doc/datasheet.md)). The range figures come from an earlier run of the oscillator bench that measured from 1 ns after the ring's start, about 2% low (see doc/failures.md).

Only `SIGNOFF PASS` on the last line of `signoff run` means signed off. The project is not signed off yet: every row still missed or not built is listed, with its reason, in [signoff/pending](signoff/pending), which CI prints.

## The technique

One two-state RS latch, set by the reference edge and reset by the feedback edge, serves both loop paths. Its duty cycle is a sawtooth of phase that ignores the input duty cycle. The proportional path steers +Ip while the latch is set and -Ip while it is reset, through a passive second-order ripple filter into the ring's control node, so it sets the bandwidth linearly. The integral path samples the same latch once a reference period with a sense-amplifier flop clocked at a mid-period edge, taken from the divider exactly M ring periods after the feedback edge, so the lock point is the mid-period point and the reference duty cycle stays out of it. A digital accumulator with two gears turns these early/late decisions into a unary DAC current into the same node, so the integral path fixes the lock point while the proportional path alone sets the loop dynamics. The sampler is clocked through a replica of the latch's set path, so its aperture tracks the set delay at every corner.

## Set-up and use

The tools are those of this machine's image: ngspice 45 with OSDI, Icarus Verilog, Yosys, Python 3 with NumPy, and the sign-off command `signoff`, which the project needs and does not ship. The kit is ASAP7 under `$PDK_ROOT`. Python packages are installed from `requirements.txt` by the make targets.

| Command | What it does |
|---|---|
| `make` | Sets up, then runs the loop bench at tt and prints its figures (about an hour). |
| `make test` | What CI runs: unit tests, the RTL test, the co-simulation smoke test, the DAC generator check, then `signoff run` on every configuration in `signoff/`, and prints `signoff/pending`. |
| `make osc`, `make divider`, `make loop` | One bench at one corner (`CORNER=ss` and so on). |
| `make loop-full` | The whole loop on transistors at tt, with its cost. |

## Layout

| Folder | Contents |
|---|---|
| `blocks/` | One SPICE subcircuit a block, and `pll.sp`, the level above them. `dac.sp` is generated by `gen_dac.py`. |
| `rtl/` | The integrator and its co-simulation wrapper. |
| `benches/` | The oscillator, divider and loop benches, run by `signoff` as command benches. |
| `onadcclock/` | Measurement and simulation code used by the benches. |
| `tests/` | Unit tests of the measurement code, the RTL testbench and the co-simulation smoke deck. |
| `signoff/` | The configuration, the locked limits and the pending list. |
| `doc/` | Datasheet, design review, design failures. |
