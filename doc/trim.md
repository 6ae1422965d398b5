# Coarse trim, band choice and integral DAC

The ring's control node (ctrl) is the gate of a 48-fin diode-connected NMOS that mirrors into the ring. Its current is the sum of two outputs of the dac block: the standing current, which enters ctrl directly, and the DAC's switched units, which enter the ripple filter's middle node and reach ctrl through Rsecond. Both outputs come from one trimmed current, so the coarse trim scales the whole control current, and the DAC's span in hertz follows the ring at every corner.

## Standing current

The standing current is made in one mirror turn from nbias. Bias units (nmos_lvt l=100n nfin=2, each carrying Iu) feed a PMOS diode of standing units, and 21 standing units (pmos_lvt l=200n nfin=16) copy its current into ctrl. Every feed unit and every diode unit has its own series switch, so the switched units match the fixed ones.

| Setting | coarse2..0 | Feed units F | Diode units D | F/D | Step to next setting |
|---|---|---|---|---|---|
| 0 | 000 | 9 | 28 | 0.321 | 22.2% |
| 1 | 001 | 11 | 28 | 0.393 | 18.2% |
| 2 | 010 | 13 | 28 | 0.464 | 15.4% |
| 3 | 011 | 15 | 28 | 0.536 | 20.0% |
| 4 | 100 | 9 | 14 | 0.643 | 22.2% |
| 5 | 101 | 11 | 14 | 0.786 | 18.2% |
| 6 | 110 | 13 | 14 | 0.929 | 15.4% |
| 7 | 111 | 15 | 14 | 1.071 | |

coarse0 and coarse1 add two and four feed units, and coarse2 opens 14 of the 28 diode units, which doubles the mirror ratio. The product of the two gives nearly even steps over a ratio of 3.33 with three bits, where a plain binary feed of the same range would step by 48% at the bottom. The standing current is 21 F/D Iu. At setting 3 and tt it is 105.7 uA with the bias in the tree and the DAC at full code, about 9.4 uA a bias unit (operating point of the mismatch bench's nominal control deck, by hand on commit 3019bff, 2026-12-23).

The standing units are 200 nm long with 16 fins. In the kit's models a longer device lowers the output conductance only a little (0.25/V at 200 nm and 16 fins against 0.34/V at 40 nm and 4 fins, at 12 uA and tt), and most of the gain comes from the lower overdrive of the wide device.

The control current still moves with the supply. With Iu held by an ideal source, standing current and units rise by 0.060%/mV at tt and setting 3 (0.051%/mV for the standing current alone), 0.097%/mV at ss and 0.069%/mV at slow-cold, because the feed units' drains and the standing units' sources both follow vdd. With the bias in the tree the total is 0.057%/mV at tt and 0.092%/mV at ss (the same deck at 0.695 and 0.705 V, setting 3, full code, by hand on commit 3019bff, 2026-12-23). At 8 GHz, 0.06%/mV is about 4 MHz/mV if the frequency follows the current. The ring itself pushes the other way, so this rise cancels part of the ring's pushing, and a cascode on the standing units would remove the cancellation and raise the supply spur. The fix taken is a control current that rises with the supply as much as the ring's swing does, or a regulated ring supply.

The output conductances above and the figures with Iu from an ideal source are from hand runs made before commit dbcb237 (2026-12-22). Their commands were not recorded, and they were not rerun.

## DAC units

The integral DAC is segmented, and its units are NMOS sinks on the ripple filter's middle node. 91 coarse units and 32 fine units each pull a share of the trimmed current out of the middle node, so a sink that is on lowers the frequency. A fine unit is a sixteenth of a coarse unit, and a code counts fine units: code = 16 coarse + fine, from 0 (every sink on) to 1488 (every sink off). The fine segment carries the delta-sigma and covers two coarse units. The coarse code moves only at the fine range's ends (Integrator).

Five standing units and one of 5 fins (5 5/16 standing units) are added to the standing current to offset the sinks' span. Full code, every sink off, is then 127.5 coarse units above the standing current of 21 units, where the unary DAC's full code stood, and the sinks take up to 93 coarse units (3.875 standing units) off it.

| Part | Devices | Size | Reason |
|---|---|---|---|
| Copy | 8 | pmos_lvt l=200n nfin=2, an eighth of a standing unit each | eight averaged; three leave through a switch when coarse2 doubles the standing current |
| Sink gate | 2 | nmos_lvt l=100n nfin=192, 46.9 kohm each | diode of 24 coarse units in two halves |
| Coarse unit | 91 x 2 | nmos_lvt l=100n nfin=16 over 562.5 kohm, switch nmos_rvt l=20n nfin=2 | 16 fine units |
| Fine unit | 32 x 2 | nmos_lvt l=100n nfin=1 over 9 Mohm, switch nmos_rvt l=40n nfin=1 | one fin |

A coarse unit is 1/24 of a standing unit at settings 0 to 3, as the old unary unit was. Resistors scale with the passives' spread, and the units' current follows the trim, so the drop across a unit's resistor is about 120 mV at tt and setting 3.

Every device carries 15 mV of threshold offset a sigma. A unit in weak inversion spreads 15 mV times its gm/Id, about 50% at gm/Id = 32 per volt, and the source resistor divides that by one plus gm R, so the spread is 15 mV over the resistor's drop plus Id/gm. The drop is set between two limits. It must be large at ff with passives -20% and at the crossings whose units run at low current, to hold the spread to 15% a sigma, and small at ss and setting 7, where the middle node (0.30 V at ss) must still hold the drop, the sink's saturation voltage and its switch. A unit that doubled with coarse2 left -61 mV of headroom at ss and setting 7, so three of the eight copy units are switched out there and the sinks rise only 1.25 times.

| Corner | Setting | Fine unit (nA) | Drop (mV) | Spread a sigma | Sink headroom at code 0 (mV) |
|---|---|---|---|---|---|
| tt | 3 | 13.2 | 118.9 | 10.2% | 96 |
| ss | 3 | 14.3 | 154.7 | 7.7% | 32 |
| ss | 7 | 17.6 | 189.7 | 6.5% | 50 |
| ff | 3 | 13.1 | 94.4 | 12.9% | 138 |
| slow-cold | 6 | 9.3 | 100.5 | 12.3% | 173 |
| slow-cold | 7 | 10.7 | 115.1 | 11.0% | 164 |
| ss models, 125 C, passives -20% | 0 | 12.9 | 93.1 | 11.6% | 93 |
| ss models, 125 C, passives -20% | 7 | 23.8 | 171.5 | 7.1% | 100 |
| fast-hot | 0 | 13.4 | 96.3 | 11.2% | 53 |
| ff models, -40 C, passives +20% | 7 | 9.7 | 104.5 | 11.9% | 138 |

The table is from operating points of the DAC, bias, filter and the ring's control devices, with test sinks of +15, 0 and -15 mV beside the units, by hand on the working tree over commit 16ef197 (2026-12-24, /tmp/work/proto.py, not kept); the spread is half the difference of the two offset sinks over the centred one, and a coarse unit spreads the same as a fine one. The switches there were slvt, which the units no longer use; they do not change the sinks' currents at the operating point.

An off switch leaks. With slvt switches a fine step read 11.9 nA against a unit of 13.2 nA at tt (the dac bench by hand), and at 125 C an off slvt switch passed a third of a fine unit. The switches are rvt, whose off current at 125 C is under 1% of a fine unit (40 nm, one fin) and of a coarse unit (20 nm, two fins), and a coarse step then reads 16.00 fine steps (dac bench by hand at tt on the same tree).

## Trim rule

At start-up the trim is chosen before the band, with the proportional path disabled:

1. Start at setting 0.
2. Count band 31 at full code. If it is below 7.604 GHz, move to the next setting and repeat. If setting 7 is below it, no setting meets the rule.
3. Count band 0 at code 0 in the setting that reached 7.604 GHz. The setting meets the rule if it is at or below 3.931 GHz.

The benches hold the range rows to this rule. The logic follows it at start-up, but where no setting meets it, it keeps the highest setting, or the one that reached the top, and reports a failure only when N times the reference lies outside that setting's range by more than one count (Logic, Coarse trim and band search), so that a part whose margins fall short still locks.

The search stops at the first setting that reaches the top, because every higher setting raises band 0 as well, and the chosen setting's band 31 at full code is then the highest frequency that the trim search runs. The logic's later counts of the chosen band in the next setting up, at the middle code, for the trim step's code change, can lie up to one step higher. Above setting 0 it is at most 7.604 GHz times the step into the chosen setting (17.2% or less in frequency in the hand-run ranges at the end), 8.9 GHz, and at setting 0 it is whatever the fastest corner reaches there. In the CI run of commit a7e1cb3 (2026-12-23) it is 8.227 GHz above setting 0 (slow-cold, setting 6) and 8.800 GHz at setting 0 (ss models, 125 C, passives -20%).

The two targets carry the same two margins. One count of a W = 256 window at N = 30 is 250 MHz x 30 / 256 = 29.3 MHz, and the drift allowed between calibration and a band step is 1% of the frequency (75 MHz at 7.5 GHz, 40 MHz at 4.0 GHz). Hence 7.5 GHz x 1.01 + 29.3 MHz = 7.604 GHz and 4.0 GHz x 0.99 - 29.3 MHz = 3.931 GHz. A drift beyond 1% is taken up in lock by band steps. At band 31 or band 0 it needs a trim step, which loses lock until the trim in lock is built (Trim in lock).

## Band choice

With the trim set, the band is the one whose frequency at mid code (code 736, coarse 45 and fine 16) lies nearest N times the reference. A binary search on the count's sign finds the two bands around the target, and the bands on either side of them are then counted, so the choice does not depend on which side of a band edge the search ended.

Since the target lies within half a band spacing of the chosen band's mid code, it is at least half the overlap away from either end of that band's DAC range. The overlap must therefore exceed twice the count error plus the drift, 2 x (29.3 + 75) = 209 MHz at 7.5 GHz, which is 12 to 16% of band 31's DAC span (1.35 to 1.79 GHz in the CI run of commit a7e1cb3). In that run the worst overlap of adjacent bands is 69.2% at slow-cold and 72.3% at ss (datasheet, Tuning).

## Trim in lock

The integrator steps a band when the code holds a rail in lock. At band 31 holding full scale, or band 0 holding code 0, there is no band to step to, and the trim steps instead, with the same sequence as a band step. The code change is written first, and the trim one filter time constant later, both on fb edges, so the net phase hit stays near zero.

A trim step is absorbed only if it is smaller than the DAC's span in current. At settings 0 to 3 the sinks span 3.875 of the 26 5/16 standing units, 17.3% of the control current at code 0, against trim steps of 22.2, 18.2 and 15.4% there. At settings 4 to 7 the standing current doubles and the sinks only rise 1.25 times, so the span is 10.3%. Only the 15.4% step between settings 2 and 3 is smaller than the span; the 20% step from setting 3 to 4 and every step among settings 4 to 7 are larger. The trim in lock needs finer steps, which a fourth trim bit gives, before it can be built (signoff/pending, mismatch_range_crossings). Until then the logic still takes the step, and at every step but that one the loop loses lock and the sequencer relocks through a new search (Logic, Band and trim steps in lock), so a drift that takes band 31 past its full code, or band 0 past code 0, loses lock.

## Integral DAC

The sinks sit on the ripple filter's middle node, and the standing current stays on ctrl, because through Rsecond it would drop 0.1 to 0.2 V. Rsecond is 750 ohm and Csecond 6.1 pF, so with the diode's 1/gm near 500 ohm the filter's poles are at 15.4 and 28.8 MHz at tt, 11.1 and 20.6 MHz with passives +20%, and 22.6 and 43.4 MHz with passives -20%. Cfirst (600 fF) and Rfirst (12.5 kohm) set the proportional path and its ripple at 250 MHz.

The modulator toggles one fine step, under 1 MHz at band 31 at every corner and crossing (0.41 to 0.82 MHz in the osc bench's CI run of commit aad06b2, datasheet, Tuning). The first-order estimate below scales linearly with the step, so at 0.82 MHz the delta-sigma's jitter is about a sixteenth of the figures in the table, near 0.06 ps, and the first order is kept.

The estimate: the quantisation error of an order-L modulator clocked at 250 MHz has the density (LSB^2/12)/fs |2 sin(pi f/fs)|^(2L). It is multiplied by the units' transfer from the middle node to the diode current (the two poles above and the zero of Rfirst and Cfirst near 21 MHz), converted to phase by 1/f, high-passed by the proportional loop at 4 MHz, and integrated from 1 to 125 MHz at 7.5 GHz. The table is a numerical integration of that expression (2026-12-23) for a 14.3 MHz step, the old unary DAC's largest (fast-hot); the diode's 1/gm is taken as 500 ohm. The same estimate gave 0.96 ps rms for a first-order, unfiltered 7.3 MHz case, against about 1.1 ps from a transient, so it reads about 15% low.

| Order | Passives nominal | Passives +20% | Passives -20% |
|---|---|---|---|
| 1 | 0.90 ps | 0.77 ps | 1.06 ps |
| 2 | 0.73 ps | 0.58 ps | 0.95 ps |
| 3 | 1.01 ps | 0.77 ps | 1.36 ps |

A coarse transfer is a frequency step of the coarse unit's error against sixteen fine units. The weight's spread over the mismatch seeds is printed by the mismatch bench, and the transfer's phase hit is held by the logic, which is not built yet.

## Headroom of the units

A sink sees the middle node less its resistor's drop and its switch. The middle node sits below ctrl by the sinks' drop across Rsecond (750 ohm at tt, 900 ohm at ss), which is largest at code 0, where every sink is on, and ctrl rises with the trim. The headroom is the sink's drain-source voltage less its saturation voltage (the model's vdssat) at code 0, the smallest over the 123 sinks at the forward path's operating point (`unit_headroom` in benches/osc.py, and the dac bench's own at its corner). The rows hold it at ss and slow-cold at setting 7. The osc bench's CI run of commit aad06b2 gave 47.3 mV at ss, 155.7 mV at slow-cold, 88.9 mV with ss models, 125 C and passives -20%, 34.9 mV at fast-hot and 138.1 mV with ff models, -40 C and passives +20%, all at setting 7.

## Band switches

Each band capacitor (1.8 fF a unit, binary to 28.8 fF) hangs from its phase to a plate that an NMOS switch (4 fins a unit, nmos_lvt l=20n) ties to vss. A local inverter on each band line drives the switches, so a band bit at 1 opens them and the frequency rises with the band code. An off plate rides the phase around vdd and is held there through a resistor (320 kohm for a unit, scaled with the capacitor, a 0.6 ns time constant) to the band line itself, which is at 0 V whenever the switch is on, so neither state draws current.

A unit switch has 1.32 kohm on-resistance at tt (1.85 kohm at ss, 1.47 kohm at slow-cold), so with its 1.8 fF the time constant is 2.4 ps at tt and 4.0 ps at ss (capacitor +20%), against a stage delay of 22 ps at 7.5 GHz. The on-resistances are from hand runs before commit dbcb237 (2026-12-22), whose commands were not recorded.

## Measured ranges

Each corner was searched with the rule above on ring points run by hand on a working tree before commit dbcb237 (2026-12-22). Their commands were not recorded, and being transients of the whole ring they were not rerun. The ring points had the forward path with the prescaler, divider and buffer as loads, the DAC through the filter as control, 7 ns from the operating point at a 2 ps step, frequency from 5 ns on. The bias was the one in the tree at the time, with Iu of 10.3 uA (tt), 11.6 uA (ss), 10.1 uA (ff), 6.9 uA (slow-cold), 16.9 uA (fast-hot), 20.9 uA (ss, passives -20%) and 5.9 uA (ff, passives +20%). Slow-cold is ss at -40 C and 0.665 V with passives +20%, and fast-hot ff at 125 C and 0.665 V with passives -20%. Frequencies are in GHz, and spans are shares of the band's code-0 frequency.

| Corner | Setting | Band 0, code 0 | Band 31, full code | Same, setting below | Band 0 span | Band 31 span | Overlap of bands 30 and 31 | Step into the setting |
|---|---|---|---|---|---|---|---|---|
| tt | 3 | 2.393 | 8.313 | 7.335 | | 26.0% | | 13.3% |
| ss | 3 | 2.255 | 7.981 | 7.182 | 22.1% | 20.2% | 73.2% (982 MHz) | 11.1% |
| ff | 3 | 2.596 | 8.338 | 7.288 | | 29.5% | | 14.4% |
| slow-cold | 5 | 2.065 | 7.687 | 6.560 | 23.7% | 21.6% | 72.1% (985 MHz) | 17.2% |
| fast-hot | 0 | 2.844 | 8.650 | | | 24.9% | | |
| ss, passives -20% | 0 | 2.688 | 9.269 | | | 29.4% | | |
| ff, passives +20% | 7 | 2.254 | 7.989 | 6.976 | | 27.6% | | 14.5% |

In these runs every corner covered 4.0 to 7.5 GHz in its chosen setting with the search's margins, and the highest frequency the search visited was 9.269 GHz (ss with passives -20%, at setting 0), below 9.5 GHz. Each step into a chosen setting was smaller than band 31's span at that corner, and at ss and slow-cold, where they were measured, than band 0's span and far smaller than the overlap. The margins were thin at both ends of the trim: slow-cold reached 7.687 GHz at setting 5 (1.1% above the target), ff with passives +20% needed setting 7 and reached 7.989 GHz (5.1%), and ss with passives -20% reached 9.269 GHz at setting 0 (2.4% below 9.5 GHz). The bias's unit current spreads 3.5 to 1 over these corners (5.9 to 20.9 uA), so a bias that spreads further needs a wider trim.

These hand runs predate the bias's drain equaliser, which lowered the unit current at ff with passives +20% from 5.9 to 5.4 uA. They also started with the ring still and its band plates uncharged, from which the ring still ran fast at 5 to 7 ns (8% at ff, setting 3, band 31, doc/failures.md), so their frequencies read high; the osc bench's ring runs start from the plates' running charge. In the CI run of commit a7e1cb3 that corner no longer reaches the top (setting 7 stops at 7.483 GHz), slow-cold chooses setting 6 where these runs chose 5, and the top band's step at ff is 13.02 MHz. The CI run's figures for every corner and crossing are in the datasheet's tuning table.
