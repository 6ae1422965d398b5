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

A 22nd standing unit copies the per-unit current. A 1:1 NMOS turn (two bias units each side) sinks it from a diode of 6 devices of 8 fins, and each of the 127 thermometer units (pmos_lvt l=200n nfin=2) mirrors a 24th of it. A unit therefore carries F/D Iu/24, and full scale is 127/24 = 5.29 standing units, 25.2% of the standing current at every setting and corner. Each unit has its own NMOS switch (nmos_slvt, 2 fins) to the units port.

## Trim rule

At start-up the trim is chosen before the band, with the proportional path disabled:

1. Start at setting 0.
2. Count band 31 at full code. If it is below 7.604 GHz, move to the next setting and repeat. If setting 7 is below it, the search fails.
3. Count band 0 at code 0 in the setting that reached 7.604 GHz. Keep the setting if it is at or below 3.931 GHz, otherwise the search fails.

The search stops at the first setting that reaches the top, because every higher setting raises band 0 as well, and the chosen setting's band 31 at full code is then the highest frequency that the search ever runs. Above setting 0 it is at most 7.604 GHz times the step into the chosen setting (17.2% or less in frequency in the hand-run ranges at the end), 8.9 GHz, and at setting 0 it is whatever the fastest corner reaches there. In the CI run of commit a7e1cb3 (2026-12-23) it is 8.227 GHz above setting 0 (slow-cold, setting 6) and 8.800 GHz at setting 0 (ss models, 125 C, passives -20%).

The two targets carry the same two margins. One count of a W = 256 window at N = 30 is 250 MHz x 30 / 256 = 29.3 MHz, and the drift allowed between calibration and a band step is 1% of the frequency (75 MHz at 7.5 GHz, 40 MHz at 4.0 GHz). Hence 7.5 GHz x 1.01 + 29.3 MHz = 7.604 GHz and 4.0 GHz x 0.99 - 29.3 MHz = 3.931 GHz. A drift beyond 1% is taken up in lock by band and trim steps, not by the search.

## Band choice

With the trim set, the band is the one whose frequency at mid code (code 64) lies nearest N times the reference. A binary search on the count's sign finds the two bands around the target, and the bands on either side of them are then counted, so the choice does not depend on which side of a band edge the search ended.

Since the target lies within half a band spacing of the chosen band's mid code, it is at least half the overlap away from either end of that band's DAC range. The overlap must therefore exceed twice the count error plus the drift, 2 x (29.3 + 75) = 209 MHz at 7.5 GHz, which is 12 to 16% of band 31's DAC span (1.35 to 1.79 GHz in the CI run of commit a7e1cb3). In that run the worst overlap of adjacent bands is 69.2% at slow-cold and 72.3% at ss (datasheet, Tuning).

## Trim in lock

The integrator steps a band when the code holds a rail in lock. At band 31 holding full scale, or band 0 holding code 0, there is no band to step to, and the trim steps instead, with the same sequence as a band step. The code change is written first, and the trim one filter time constant later, both on fb edges, so the net phase hit stays near zero.

Since standing current and units scale together, the code that holds the frequency across a trim step does not depend on the corner. With s = 127/0.252 = 504 (the standing current in LSBs) and a step q of the setting's current:

| Move | New code |
|---|---|
| trim up from full scale | (127 + s)/(1 + q) - s |
| trim down from code 0 | s q |

For the steps of the table this is 12 to 43 after a step up and 78 to 112 after a step down, so each step lands inside the code range. A step is absorbed because every step (at most 22.2% of the current) is smaller than the DAC's full scale (25.2%). In frequency, the steps into the chosen settings from the hand-run ranges are compared with band 0's and band 31's DAC spans and with the overlaps in the table at the end. The CI run does not print the step into a setting.

## Integral DAC

The switched units enter the ripple filter's middle node, and the standing current stays on ctrl, because through Rsecond it would drop 0.1 to 0.2 V. Rsecond is 750 ohm and Csecond 6.1 pF, so with the diode's 1/gm near 500 ohm the filter's poles are at 15.4 and 28.8 MHz at tt (21.1 MHz geometric mean, as before), 11.1 and 20.6 MHz with passives +20%, and 22.6 and 43.4 MHz with passives -20%. Cfirst (600 fF) and Rfirst (12.5 kohm) are unchanged, so the proportional path and its ripple at 250 MHz are as before. The smaller Rsecond halves the units' drop, which is what the headroom below needs.

The step at the top band is above 4 MHz. In the CI run of commit a7e1cb3 band 31 spans 19.6 to 27.6% of its code-0 frequency in the chosen settings, so one step is 10.60 to 14.12 MHz (datasheet, Tuning). A step of 4 MHz would need a span of 6.8% at the top band, smaller than the trim's steps, and the trim could then not be absorbed by the code.

The delta-sigma order was estimated instead. The quantisation error of an order-L modulator clocked at 250 MHz has the density (LSB^2/12)/fs |2 sin(pi f/fs)|^(2L). It is multiplied by the units' transfer from the middle node to the diode current (the two poles above and the zero of Rfirst and Cfirst near 21 MHz), converted to phase by 1/f, high-passed by the proportional loop at 4 MHz, and integrated from 1 to 125 MHz at 7.5 GHz with an LSB of 14.3 MHz. That is 24.3% of 7.5 GHz over 127 codes, the largest share of band 31's span in its mid frequency in the CI run of commit a7e1cb3 (fast-hot, 14.12 MHz steps about 7.38 GHz). The diode's 1/gm is taken as 500 ohm. The same estimate gives 0.96 ps rms for the first-order, unfiltered 7.3 MHz case, against about 1.1 ps from the transient, so it reads about 15% low.

| Order | Passives nominal | Passives +20% | Passives -20% |
|---|---|---|---|
| 1 | 0.90 ps | 0.77 ps | 1.06 ps |
| 2 | 0.73 ps | 0.58 ps | 0.95 ps |
| 3 | 1.01 ps | 0.77 ps | 1.36 ps |

The table is a numerical integration of the expression above (2026-12-23). The estimate is linear in the LSB. A first pass at 15.2 MHz, 25.7% of the mid frequency at ff in the hand-run ranges at the end, gave 0.61 to 1.01 ps for the second order.

The zero of Rfirst and Cfirst cancels one of the two poles, so the units see an effectively first-order filter, and an order above two only moves noise to where it is filtered least. The second order is the best. It stays above 0.6 ps with passives nominal and -20% (0.73 and 0.95 ps) and reaches 0.58 ps only with passives +20%. It needs an LSB near 9 MHz at 7.5 GHz (a span of 15% of the frequency) to stay within 0.6 ps with passives -20%, and the trim's steps of up to 22% could then not be absorbed. The DAC's share of the jitter budget is unmet, and since the estimate reads about 15% low, 0.58 ps with passives +20% is no real margin. A pole of the units' own was tried and removed. 20 pF through 250 ohm at a summing node also loads the middle node below 32 MHz, which would put the proportional path's lower pole near 5 MHz (26 pF with 1.25 kohm), and the ring's frequency was still settling 25 ns after its start (ff, band 18). Such a pole needs a cascode between it and the middle node, or a fourth trim bit that halves the trim's steps and with them the DAC's span.

## Headroom of the units

A unit sees the supply less the middle node, which sits above ctrl by the units' drop across Rsecond (750 ohm at tt, 900 ohm at ss), and ctrl itself rises with the trim. The headroom is the unit's source-drain voltage less its saturation voltage (the model's vdssat) at full code, the smallest over the 127 units at the forward path's operating point (`unit_headroom` in benches/osc.py).

| Corner | Setting | Headroom at full code |
|---|---|---|
| ss | 3 (chosen at ss) | 141.2 mV |
| ss | 4 | 118.1 mV |
| ss | 7 | 34.2 mV |
| slow-cold | 6 (chosen at slow-cold) | 172.3 mV |
| slow-cold | 7 | 155.7 mV |
| ss models, 125 C, passives -20% | 0 (chosen there) | 166.5 mV |
| ss models, 125 C, passives -20% | 7 | -9.7 mV |

The table is from operating points of `unit_headroom` run by hand on commit 3019bff (2026-12-23), one a corner and setting, as `python3 -c 'import sys; sys.path.insert(0, "benches"); import osc; from onadcclock import spice; print(osc.unit_headroom(spice.corner(NAME), FOLDER, SETTING))'`. The CI run of commit a7e1cb3 gives the same figures at setting 7 (osc bench, 34.2, 155.7 and -9.7 mV) and 141 mV at ss and setting 3 (dac bench). With ss models, 125 C and passives -20% the search chooses setting 0, so setting 7 is reached there only by trim steps in lock, and its negative headroom is held by no row yet.

The first sizing (one-fin units of 400 nm) left -83 mV at ss and setting 7 in a hand run before commit dbcb237. Two-fin units of 200 nm lower the saturation voltage. The dac bench prints the same figure at its own corner for the nominal and the highest setting.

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
