# Logic

The logic, top module pll_control, calibrates the loop at start-up and then watches it. After reset it lets the bias settle, chooses the coarse-trim setting and the band by counting the ring against the reference with the proportional path disabled, sets the proportional trim from the band's counted gain, closes the loop in the integrator's acquiring gear and asks for the lock gear once the lock detector declares lock. In lock the integrator steps a band, or at band 0 or 31 a coarse-trim setting, when its code holds a rail. Lock is kept through a band step. A coarse-trim step is larger than the DAC's span (Coarse trim, band choice and integral DAC, Trim in lock), so it loses lock, and the sequencer relocks through a new search. It is synthesisable SystemVerilog in rtl/, one module a file.

## Clocks and crossings

The integrator and the band stepper run on fb, because the sampler's decision moves at the mid edge, which sits on the reference edge in lock. Everything else runs on the reference clock. Each domain has its own reset synchroniser, so rst_n is asserted asynchronously and released on the domain's own edge.

| Crossing | From | To | Method |
|---|---|---|---|
| fb edge count, early decision count | fb | reference | 12-bit Gray counters, two-flop synchroniser on each bit |
| command word (trim, band, code) | reference | fb | held on the reference side, a toggle through a two-flop synchroniser applies it on the next fb edge |
| band step codes (band up and down, trim up and down) | reference | fb | held from the end of the search, two-flop synchroniser |
| hold, fine (lock gear), step enable | reference | fb | levels, two-flop synchroniser |
| raise (one stage up) | reference | fb | toggle through a two-flop synchroniser |
| band, trim, DAC code for status | fb | reference | two-flop synchroniser, read only as status, and may be torn for one read while a step is in progress |

A command is applied at least 3 fb edges after it is written, and the search waits SETTLE_CYCLES = 64 reference cycles before it counts, so the word is steady whenever the fb side takes it. The fb clock stops only if the ring stops, and then every count reads zero, so the search fails and retries.

## Modules

| Module | Domain | Function |
|---|---|---|
| pll_control | both | top level, the crossings and the command word |
| reset_sync | either | asynchronous assertion, release after two edges |
| synchroniser | either | two-flop synchroniser, WIDTH bits |
| gray_counter | fb | counts enabled edges in Gray code |
| frequency_counter | reference | fb edges and early decisions in windows of 256 or 1024 reference cycles |
| lock_detector | reference | lock, loss of lock, one stage up, restart |
| band_search | reference | coarse trim, band, gain, band and trim step codes |
| gain_trim | reference | proportional trim code from the counted gain |
| quotient | reference | unsigned restoring division, one quotient bit a cycle |
| product | reference | unsigned shift-and-add multiplication, one bit a cycle |
| sequencer | reference | start-up, loop closing, lock watch, restart |
| registers | reference | bus registers, overrides and status |
| integrator | fb | accumulator, gears, segments, delta-sigma (Integrator) |
| band_step | fb | band and trim registers, band and trim steps in lock |

## Ports of pll_control

| Port | Direction | Width | Function |
|---|---|---|---|
| reference | in | 1 | reference clock, 250 MHz |
| fb | in | 1 | divider's feedback edge |
| rst_n | in | 1 | asynchronous reset, active low |
| early | in | 1 | sampler decision |
| bus_address | in | 5 | register address |
| bus_write | in | 1 | write strobe, one reference cycle |
| bus_data_in | in | 8 | write data |
| bus_data_out | out | 8 | read data of bus_address, registered |
| m | out | 3 | divide code, N / 2 - 8 |
| band | out | 5 | band lines |
| trim | out | TRIM_BITS | coarse-trim lines |
| ip_trim | out | 6 | proportional trim lines |
| ip_enable | out | 1 | proportional path enable |
| coarse_sink | out | 91 | coarse sink enables |
| fine_sink | out | 32 | fine sink enables |
| locked | out | 1 | lock flag |
| search_failed | out | 1 | the search found no setting or band that reaches N times the reference |

| Parameter | Default | Meaning |
|---|---|---|
| TRIM_BITS | 3 | width of the coarse trim, as the dac block has it |
| BIAS_CYCLES | 256 | reference cycles allowed for the bias to settle |
| SETTLE_CYCLES | 64 | reference cycles from a command to the start of its count |
| FILTER_CYCLES | 2 | fb cycles from a step's code change to its band or trim change |

## Counting

gray_counter counts fb edges (all of them) and early decisions (fb edges with early high) in two 12-bit Gray counters. frequency_counter synchronises both, converts them to binary each reference cycle and adds the change since the last cycle to the window's sums, so consecutive windows join without a gap and a count is exact to one edge. A window is 256 reference cycles, or 1024 when the search asks for a long one. It starts again at a start pulse, whose own cycle is the window's first, and otherwise the next window of the same length follows at once. At the end of a window, count and early are registered and done is high for one cycle. A done that would fall in a start's cycle is not given, so the next done always ends the window that the start began. The loop is closed with a short window, because the lock detector reads every window as 256 cycles.

The ring runs at N times the reference when a window of W = 256 cycles counts W, whatever N is, because fb is the ring divided by N. One count is N x 250 MHz / 256, 29.3 MHz at N = 30 and 15.6 MHz at N = 16. In lock the fb edge sits on the reference edge, so the synchroniser samples the counter as it changes and a window reads W - 1, W or W + 1.

## Start-up sequence and registers

The start-up sequence, its timing and the register map are given in the onadcclock datasheet (Start-up, Registers). The sequencer's state is the status register's bits 6 to 4.

## Coarse trim and band search

The trim is chosen first, by the rule of the coarse-trim document (Coarse trim, band choice and integral DAC, Trim rule), with the counts taken at the programmed N, so the targets are a table over M:

| M - 8 | N | Band 31 at full code, count at least |
|---|---|---|
| 0 | 16 | 487 |
| 1 | 18 | 433 |
| 2 | 20 | 390 |
| 3 | 22 | 354 |
| 4 | 24 | 325 |
| 5 | 26 | 300 |
| 6 | 28 | 279 |
| 7 | 30 | 260 |

The table is 7.604 GHz x 256 / (N x 250 MHz) rounded up. From setting 0 upward, band 31 is counted at full code, and the first setting that reaches its target is kept. If none does, the highest setting is kept. The search then counts band 0 at code 0 in that setting. It fails only when N times the reference lies outside that setting's range by more than one count, that is when band 31 at full code counts under W - 1, or band 0 at code 0 over W + 1. A setting that misses the rule's margins (band 31 under 7.604 GHz, or band 0 above 3.931 GHz) but still holds the target is kept, so the part locks and the drift it can follow is less. On a failure the kept setting is reported, the band, the gain and the step codes read 0, and the ring is left at the last word counted.

The band is then found at the middle code, 736 (coarse 45, fine 16). A binary search over five counts finds the highest band b whose count is at most W, and bands b - 1 to b + 2 that exist are counted again. The band whose count lies nearest W is kept, the lower one on a tie.

In the kept setting s and band b, long windows then count the band at code 0 and at full code, whose difference G is the band's gain (counts a long window over 1488 codes), and the middle code in the neighbours (s, b + 1), (s, b - 1), (s + 1, b) and (s - 1, b) where they exist. A band or trim step scales the ring's frequency by about the ratio of the neighbour's middle count to the band's, since the band capacitors and the trim's current each act as a factor, so the code change that holds the frequency where a rail left it is the rail's count times the difference over the neighbour's count, in codes of the band's gain (the neighbour's gain is the band's times the same ratio). Each neighbour's step in DAC codes is therefore D x R x 1488 / (G x C), rounded, where D is the neighbour's difference from (s, b), C the neighbour's count, and R the count of (s, b) at full code for the steps up and at code 0 for the steps down. It is 0 where the neighbour does not exist, counts no higher (lower) than (s, b), or G is 0, and it is limited to 1488. The highest frequency that the search visits is the higher of band 31 at full code in the kept setting and (s + 1, b) at the middle code, about 1.2 times the target at N = 30. With a trim override the binary search's first band (16) in the overridden setting can lie higher, and the user's setting answers for it.

| Result | Width | Meaning |
|---|---|---|
| trim | TRIM_BITS | chosen coarse-trim setting |
| band | 5 | chosen band |
| gain | 14 | G, counts a long window from code 0 to full code |
| band_up, band_down | 11 | DAC codes of a band step up and down |
| trim_up, trim_down | 11 | DAC codes of a trim step up and down, measured in band b |

An override of the trim or the band skips its part of the search and takes the register's value. The counts of the gain and the steps are still made.

## Gain trim

The trim code is ip = round(2.7 MHz x pi x N / (16 df)), limited to 1 to 63 (Loop model, Gain trim), where df is the band's hertz per DAC code. In counts, df = G x N x 250 MHz / (1024 x 1488), so N cancels and

ip = round(K / G), K = 2.7 MHz x pi x 1024 x 1488 / (16 x 250 MHz) = 3231.15,

which the module computes as floor((6462 + G) / (2 G)), 15 cycles after go. A gain of 0 gives 63, and the code reads 1 after reset until the first result. At N = 30 in band 31 G is near 204 (51 counts of a short window at 29.3 MHz), which gives 16.

## Lock detector

The detector reads each window of 256 cycles while the loop is closed. A window is in count when it reads W plus or minus 1, off count when it misses W by more than 2, and far when it misses by more than W/8 = 32. Its early share is early over count.

| Condition | Rule | Action |
|---|---|---|
| lock | two windows in count in a row, the last with an early share of 25 to 75% | locked set, lock gear asked for |
| loss of lock | two windows off count in a row, while locked | locked cleared, acquiring gear |
| one-sided | two windows with an early share under 10% or over 90% in a row, while locked | one stage up (raise), lock kept |
| restart | a window far, or 32 windows (8192 cycles) without lock, while acquiring | search again |

Only the count clears lock. A window under 10% followed by one over 90% counts as two one-sided windows. The window that loses lock does not count towards the 32 windows of the timeout, and a lock declared on the 32nd window wins over the timeout. A raise restarts the two-window streak, so a share that stays one-sided raises the step once every two windows up to the acquiring step, and the integrator's balanced stretches shift it down again.

## Band and trim steps in lock

band_step holds the band and trim lines. It takes them from the command word while the integrator is held, and steps them itself in lock. A rail is the DAC code at 0 or 1488 for 64 fb cycles in a row. At the top rail the band rises by one with the code lowered by band_up, or at band 31 the trim rises with the code lowered by trim_up. At code 0 the band falls with the code raised by band_down, or at band 0 the trim falls with trim_down. The code is written first and the band or trim FILTER_CYCLES fb edges later, so the ring's frequency change waits for the code's change through Csecond. For a step of A hertz the phase left after both have settled is A times the difference between the code's time constant (7.8 ns at tt to 11.4 ns at ss) and the delay, which FILTER_CYCLES = 2 (8 ns) holds near zero at tt and to 3.4 ns at ss, and the peak on the way is near A times 0.37 of the time constant. A step whose code is 0, or at the band's or the trim's last value, is not taken. The rail count restarts after every step. Lock is kept through a band step, and the lock detector's one-sided rule raises the integrator's step if the share stays one-sided. Lock is not kept through a trim step that the DAC's span cannot absorb (Coarse trim, band choice and integral DAC, Trim in lock). The loop then stays off lock in the acquiring gear, where no band or trim step is taken, until the lock detector restarts the search (a far window, or 32 windows without lock).

## Verification

`make rtl-test` runs every testbench in tests/rtl in Icarus, each self-checking with a last line of passed and failed checks, and `make synth-check` passes the whole logic through Yosys (read_slang, synth, check -assert, and no latch). The reset test is the logic bench (benches/logic.py), which prints reset_unknowns.

| Test | What it checks |
|---|---|
| test_band_search | the search against counted frequency tables with known answers worked in plain loops: N = 16 and 30, targets beyond the range above and below, just below and above a band boundary, a tie, a setting that misses the rule's margins, both overrides, band 0 and 31, the step codes by hand, a go during a search, reset; every count 64 cycles after its apply |
| test_gain_trim | every G from 1 to 16383 against the rule's arithmetic, hand values, the quotient alone |
| test_frequency_counter | known fb rates (the reference rate, 300 and 130 a window, 1.6 ns), long windows, early patterns, a start in mid-window, 20 windows summed against every fb edge, the Gray counter's single-bit steps and wrap |
| test_lock_detector | windows of W - 2, W - 1, W + 1 and W + 2, shares at 25 and 75% on both sides, loss of lock, a slipping count, one-sided windows and raises, restarts at W + 32 and W + 33 and on the timeout |
| test_integrator | the integrator's gears, entry, stages, segments and delta-sigma, and hold, load and raise (Integrator) |
| test_band_step | the rail's length, the load and the band change FILTER_CYCLES apart, both rails, the trim at band 0 and 31, the last trim, a zero step code, enable low, an apply during a step, and a step next to the real integrator |
| test_registers | reset values, every field's good and bad writes (odd N, N outside 16 to 30, values out of range, the code pair above 1488, read-only and reserved addresses), which change nothing and set the refused flag |
| test_sequencer | every state's exit, the bias and retry times, restarts, run, and both overrides of the integrator |
| test_pll_control | the whole logic around a behavioural ring: start-up and lock at N = 30 and 16 with the setting and band by the rule, a write of N, a search beyond the range that fails and claims no lock, the retry, a band step and a trim step in lock that keep lock, with their phase hits. Its ring's DAC spans 22% of its code-0 frequency at every setting, more than its trim steps (20% down to 9.1%), unlike the transistor ring's (Coarse trim, band choice and integral DAC, Trim in lock) |
| test_primitives | the multiplier against random and extreme products and its 15-cycle timing, the synchroniser's two-edge latency, the reset synchroniser's assertion at once and release on the second edge |
| reset_test | every output of pll_control known after reset, over 2000 reference cycles |
