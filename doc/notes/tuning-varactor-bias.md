# Varactor bias point against the vctrl window

The first varactor had its gate on the tank and its well on vctrl, so its gate sat at the tank common mode (about 1.0 V). A 10 um cell's capacitance at 4 GHz falls most steeply near a gate-to-well voltage of 0.3 V at -40 C and 0.5 V at 125 C, with process moving it much less (scratch AC sweep of one cell at tt, ss and ff, both temperature ends). With the gate at vcm that steep part sat at vctrl 0.5 to 0.7 V, near the bottom of the window, and moved over it with temperature and with vcm. The middle of the window was on the flat tail, which is where the first loop saw Kvco of 39 MHz/V hot and a curve that turned over at slow with low passives.

## Design

Each tank node now has two groups of ten 10 um cells. The group's gates are coupled to the tank through a 1.6 pF MIM capacitor and biased through 20 kOhm from a ladder tap, one group at 0.44 of vdd and the other at 0.86 of vdd. The wells stay on vctrl. The lower group's source and drain are on vss, and the upper group's are on a third tap at 0.22 of vdd, which keeps its gate oxide within the kit's rating (see the note on varactor gate stress). The gate bias no longer depends on vcm, and because the two taps sit about 0.8 V apart, one group or the other is on its steep part over most of the window. The sum is close to a straight line, so a shift of the C-V curve with temperature changes the slope at the lock point by tens of percent instead of by a factor of five. The ladder scales with vdd, as the window does.

The larger varactor moved every band down, so the switched bank was cut to 0.6 of its area (57, 114, 228 and 456 fF per side, switches scaled with it). The band step at 4.0 GHz is now about 37 MHz, and each band tunes over 124 MHz (code 15) to 198 MHz (code 0) at tt.

| Item | Value |
|---|---|
| Cells per node | 2 groups of 10, pfet_01v8 w=10 l=0.35 nf=2 |
| Coupling capacitor | cap_mim_m3_1 28 x 28 um (about 1.6 pF) per group |
| Gate bias resistor | res_high_po_0p35 l=18 (about 19 kOhm), 24 ns with the coupling capacitor |
| Ladder taps | 0.86 and 0.44 of vdd for the gates, 0.22 of vdd for the upper group's source and drain, 60 kOhm, switched off with en |

Note that the gate bias resistor carries the varactor's charge when vctrl moves. A vctrl ramp of 2 mV/ns already drags the gate bias by about 10 mV, so the tuning bench runs every point as its own transient from the operating point instead of ramping vctrl. In the loop the same path gives a pole near 4.5 MHz and a zero near 5.2 MHz (the group's capacitance against the coupling capacitor), so Kvco above a few MHz is about 0.86 of its DC value. That costs a few degrees of margin, and the loop model should carry it.

## Attempts

1. Two groups of eight cells with 1 pF coupling (scratch transient at tt, code 5, vctrl stepped through the window). The curve was straight, but Kvco was only 95 to 123 MHz/V at 3.89 GHz.
2. Two groups of twelve cells with 1.6 pF coupling. Kvco rose to 140 to 185 MHz/V near 3.85 GHz at tt, and 142 to 201 MHz/V at the slow corner and at ss, 1.71 V and -40 C. The bands now spanned 3.33 to 4.20 GHz at tt, and at the slow corner code 15 at vctrl = 0.35 V no longer oscillated (the kicked swing decayed from 0.31 V to 0.08 V in 9 ns).
3. The same varactor with the bank at 0.6 of its area. At the slow corner code 15 now holds 0.46 V of differential swing, and the bands span 3.58 to 4.27 GHz at tt. The tuning bench gave Kvco of 151 to 210 MHz/V at the lock points of all seven corners (first table below), but at fast_high_passives the top band reached only 4.082 GHz. That run loaded the tanks with a clock buffer revision whose input pair was 64 um instead of 24 um, which lowered every band by about 100 MHz against a scratch run with the 24 um pair (4.180 GHz).
4. Ten cells a group instead of twelve, to keep the top band above 4.1 GHz with margin for the buffers' input pair. A scratch run at fast_high_passives with the 24 um pair gives 4.225 GHz at code 0, and Kvco drops by about a sixth. Its figures are in the second table below.
5. The upper group's gate tap lowered from 0.94 to 0.86 of vdd and its source and drain moved to a tap at 0.22 of vdd, because its gate oxide saw up to 2.37 V (see the note on varactor gate stress). This is the design, and its figures are in the third table below.

## Results
The first table is the twelve-cell design of attempt 3. The figures come from the tuning bench (`signoff sim ... tuning --corner NAME`, schematic), which runs all sixteen codes at three vctrl points and the codes that reach 4.0 GHz at two more, each point settled from a kick into both tanks and checked over two 1 ns windows. Kvco is the slope of a parabola through the three points nearest the lock point. Every code keeps a positive slope over the whole window at every corner below. The vctrl load is the small-signal capacitance at 1 MHz with the oscillator at rest, at the lock point of the code that locks nearest the middle of the window.

| Corner (configuration) | f_low | f_high | Overlap | Band step | Codes reaching 4.0 GHz | Kvco at 4.0 GHz | vctrl load | CPU |
|---|---|---|---|---|---|---|---|---|
| tt (vigiq) | 3.586 GHz | 4.281 GHz | 383 % | 27 to 42 MHz | 2 to 6 | 162 to 194 MHz/V | 2.32 pF | 418 s |
| slow (vigiq) | 3.618 GHz | 4.366 GHz | 347 % | 29 to 49 MHz | 4 to 7 | 160 to 202 MHz/V | 2.32 pF | 367 s |
| fast (vigiq) | 3.586 GHz | 4.227 GHz | 396 % | 25 to 36 MHz | 1 to 6 | 152 to 186 MHz/V | 2.38 pF | 476 s |
| fast_hot (crossings) | 3.731 GHz | 4.350 GHz | 363 % | 23 to 37 MHz | 5 to 9 | 151 to 181 MHz/V | 2.10 pF | 417 s |
| slow_cold (crossings) | 3.454 GHz | 4.153 GHz | 323 % | 29 to 46 MHz | 0 to 3 | 174 to 210 MHz/V | 2.46 pF | 382 s |
| slow_low_passives (crossings) | 3.655 GHz | 4.233 GHz | 386 % | 22 to 33 MHz | 2 to 7 | 153 to 189 MHz/V | 2.22 pF | 400 s |
| fast_high_passives (crossings) | 3.394 GHz | 4.082 GHz | 331 % | 28 to 45 MHz | 0 to 1 | 163 to 183 MHz/V | 2.19 pF | 412 s |

The clock buffer netlist changed between these runs (only the fast_high_passives run is known to have had the 64 um pair, and the clock buffers of the other runs were not recorded).

The second table is the ten-cell design, run the same way.

| Corner (configuration) | f_low | f_high | Overlap | Band step | Codes reaching 4.0 GHz | Kvco at 4.0 GHz | vctrl load | CPU |
|---|---|---|---|---|---|---|---|---|
| tt (vigiq) | 3.626 GHz | 4.324 GHz | 318 % | 28 to 44 MHz | 4 to 7 | 140 to 167 MHz/V | 2.00 pF | 404 s |
| fast_high_passives (crossings) | 3.496 GHz | 4.249 GHz | 276 % | 32 to 51 MHz | 2 to 4 | 145 to 151 MHz/V | 1.93 pF | 379 s |
| slow (vigiq) | 3.655 GHz | 4.407 GHz | 286 % | 30 to 51 MHz | 5 to 8 | 135 to 174 MHz/V | 1.71 pF | 324 s |
| fast (vigiq) | 3.629 GHz | 4.271 GHz | 331 % | 26 to 38 MHz | 3 to 7 | 135 to 158 MHz/V | 1.91 pF | 402 s |
| fast_hot (crossings) | 3.766 GHz | 4.388 GHz | 302 % | 24 to 38 MHz | 7 to 10 | 132 to 160 MHz/V | 1.80 pF | 274 s |

All five runs of the second table had the 24 um clock buffer pair. Every code keeps one sign over the window, and Kvco at the lock points lies within 132 to 174 MHz/V.

The third table is the design with the lowered upper tap, run the same way. These runs also had the revised bias block (see the note on flicker noise on the stack gate bias) and the clock buffers and receivers with l=1 tails. The first five were made before the ladder's switch moved above `vb_sd` and its capacitor grew to 10 pF, which moves the taps by less than 3 mV, and the last two after.

| Corner (configuration) | f_low | f_high | Overlap | Band step | Codes reaching 4.0 GHz | Kvco at 4.0 GHz | vctrl load | CPU |
|---|---|---|---|---|---|---|---|---|
| tt (vigiq) | 3.623 GHz | 4.334 GHz | 356 % | 28 to 44 MHz | 3 to 7 | 164 to 174 MHz/V | 1.96 pF | 389 s |
| slow (vigiq) | 3.653 GHz | 4.404 GHz | 306 % | 29 to 51 MHz | 5 to 8 | 142 to 186 MHz/V | 1.59 pF | 329 s |
| fast (vigiq) | 3.631 GHz | 4.295 GHz | 376 % | 26 to 38 MHz | 3 to 7 | 143 to 162 MHz/V | 1.91 pF | 358 s |
| slow_cold (crossings) | 3.557 GHz | 4.330 GHz | 306 % | 32 to 51 MHz | 3 to 6 | 170 to 190 MHz/V | 1.90 pF | 335 s |
| slow_low_passives (crossings) | 3.773 GHz | 4.414 GHz | 345 % | 25 to 38 MHz | 7 to 11 | 133 to 170 MHz/V | 1.79 pF | 280 s |
| fast_high_passives (crossings) | 3.499 GHz | 4.278 GHz | 314 % | 32 to 52 MHz | 2 to 5 | 155 to 171 MHz/V | 1.95 pF | 349 s |
| fast_hot (crossings) | 3.771 GHz | 4.410 GHz | 317 % | 25 to 39 MHz | 7 to 11 | 94 to 165 MHz/V | 1.59 pF | 313 s |

Every code keeps one sign over the window at all seven. Kvco at the lock points lies within 133 to 190 MHz/V, except for code 11 at fast_hot, which reaches 4.0 GHz only 0.05 V under the top of the window at 94 MHz/V (see the note on varactor gate stress).
