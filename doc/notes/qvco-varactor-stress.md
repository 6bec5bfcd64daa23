# QVCO: gate voltage on the upper varactor group

Each tank node has two varactor groups whose gates are AC-coupled to the tank and biased from a ladder (see the note on the varactor bias point). The upper group's gates now sit at 0.86 of vdd, and its source and drain go to a third ladder tap, `vb_sd`, at 0.22 of vdd. The lower group's gates sit at 0.44 of vdd with source and drain on vss, as before.

## Rating

The SkyWater SKY130 PDK documentation, device details "1.8V PMOS FET" (`sky130_fd_pr__pfet_01v8`), section "Spice Model Information", lists the operating voltages where the SPICE models are valid: V<sub>DS</sub> and V<sub>GS</sub> from 0 to -1.95 V and V<sub>BS</sub> from -0.1 to +1.95 V. The PDK installed here holds the models and no documentation, so the page was read in the skywater-pdk project's published documentation source. The page gives no gate-to-well figure, so we hold the gate-to-well voltage to the same 1.95 V, because in accumulation the whole of it lies across the oxide.

## Cause

With the upper gates at 0.94 of vdd (1.78 V at 1.89 V) and source and drain on vss, the tank adds 0.5 to 0.6 V of swing on top, and the gate peaked at 2.30 V against source and drain at fast and 2.37 V at fast_high_passives. At the bottom of the vctrl window (0.35 V) the gate also came 1.92 V and 2.01 V above the well.

## Fix

Source and drain of the upper group moved from vss to `vb_sd`, which takes 0.4 V off the gate-to-drain voltage. At its lowest point the gate is still 0.6 V above source and drain, so no inversion layer forms and the C-V curve stays monotonic over the window (see the note on the varactor inversion). At the bottom of the window the source and drain junctions are forward biased by at most 70 mV (0.42 V against a well at 0.35 V), far below turn-on. Moving source and drain does nothing for the gate-to-well voltage, so the upper gate tap also came down from 0.94 to 0.86 of vdd. The ladder keeps its 60 kOhm, its switch moved to just above `vb_sd`, and `vb_sd` has a 10 pF MIM capacitor. The next two sections explain why.

Two other fixes were tried first and dropped:

1. Source and drain on vctrl, as for the first varactor. That leaves the gate-to-well peak of 2.01 V as it is, and with a lower gate tap the gate falls 0.44 V below source and drain at the top of the window, where the C-V curve turns back up.
2. A lower top tap alone, at 0.72 of vdd. A scratch transient at fast gave a peak of 1.94 V, which leaves no margin, and the upper group's steep part moved into the middle of the window. Kvco at the lock point rose to 234 MHz/V at fast, close to the 240 MHz/V limit.

## Ladder switch

The first version kept the enable switch at the foot of the ladder. A scratch `.op` of the core with `en` low (ff, 1.89 V, -40 C, low R and C, vctrl at 0.35 V) showed `vb_sd` floating up with the gate taps to 0.60 of vdd, forward-biasing the source and drain junctions and pushing 19 µA into vctrl while the oscillator was disabled. The switch now sits between `vb_lo` and `vb_sd`, so `vb_sd` falls to vss through the foot resistor while disabled, as source and drain did before, and the ladder draws nothing. With `en` high the taps moved by less than 3 mV.

## Capacitor on vb_sd

The model bench at fast (`signoff sim signoff/vigiq.toml model --corner fast`, schematic) stopped with the varactor fit missing the AC run on vctrl by 0.022. The upper group's junctions couple vctrl into `vb_sd`, which sees about 10 kOhm of ladder, so vctrl saw an extra RC branch that the one-network fit does not carry. With `vb_sd` held by an ideal source in a scratch copy of that AC run the fit passed, and a 10 pF capacitor (70 x 70 µm) does the same. It replaces the 0.8 pF first drawn there. With it the same bench at fast passed the fit and gave 1.22 ps of jitter, 2.63 MHz of bandwidth and 64.1 degrees of margin.

## Measurement

Scratch transients used the tuning bench's circuit (core, coils, bias, four clock buffers and both receivers) with its kicks. Each point ran 60 ns from its operating point, almost twice the 35 ns of the gate bias network, and the peaks were taken over the last 2 ns on all four tank nodes. Shorter 10 ns runs at codes 0, 5, 10 and 15 and three vctrl points found the worst cases at codes 0 and 15 (widest swing and weakest band) at the two ends of the vctrl window, so the settled runs cover those four points. All figures are from schematics.

| Group | Voltage | fast, before | fast, after | fast_high_passives, before | fast_high_passives, after |
|---|---|---|---|---|---|
| upper | gate to source and drain, peak | 2.30 V | 1.73 V | 2.37 V | 1.79 V |
| upper | gate to well, peak | 1.92 V | 1.77 V | 2.01 V | 1.86 V |
| lower | gate to source and drain, peak | 1.42 V | 1.41 V | 1.44 V | 1.44 V |
| lower | well to gate, peak | 1.24 V | 1.25 V | 1.24 V | 1.24 V |

Note that these figures hold for vctrl inside the window (0.35 V to vdd - 0.35 V). If vctrl were driven to vss while the loop is out of lock, the upper gate would come about 2.2 V above the well for that time. In lock and during calibration vctrl stays inside the window.

## Tuning

The tuning bench (`signoff sim ... tuning --corner NAME`, schematic) gave the following with the fix, the revised bias block and the clock buffers and receivers with l=1 tails.

| Corner (configuration) | f_low | f_high | Overlap | Codes reaching 4.0 GHz | Kvco at 4.0 GHz | CPU |
|---|---|---|---|---|---|---|
| tt (vigiq) | 3.623 GHz | 4.334 GHz | 356 % | 3 to 7 | 164 to 174 MHz/V | 389 s |
| slow (vigiq) | 3.653 GHz | 4.404 GHz | 306 % | 5 to 8 | 142 to 186 MHz/V | 329 s |
| fast (vigiq) | 3.631 GHz | 4.295 GHz | 376 % | 3 to 7 | 143 to 162 MHz/V | 358 s |
| slow_cold (crossings) | 3.557 GHz | 4.330 GHz | 306 % | 3 to 6 | 170 to 190 MHz/V | 335 s |
| slow_low_passives (crossings) | 3.773 GHz | 4.414 GHz | 345 % | 7 to 11 | 133 to 170 MHz/V | 280 s |
| fast_high_passives (crossings) | 3.499 GHz | 4.278 GHz | 314 % | 2 to 5 | 155 to 171 MHz/V | 349 s |
| fast_hot (crossings) | 3.771 GHz | 4.410 GHz | 317 % | 7 to 11 | 94 to 165 MHz/V | 313 s |

The transients and the first five tuning runs had the first version of the ladder, with the switch at the foot and 0.8 pF on `vb_sd`. The final ladder differs only while disabled and in its AC impedance, and its taps are within 3 mV of the first at 1.89 V with `en` high. The fast_high_passives and fast_hot runs had the final ladder. Every code keeps one sign over the window at every corner above. Against the design before the fix, Kvco at the lock points rose by 5 to 15 %, because the upper group's steep part now lies a little inside the top of the window.

One lock point falls under 95 MHz/V. At fast_hot code 11 now reaches 4.0 GHz, but only at vctrl = 1.31 V, 0.05 V under the top of the window, where both groups are nearly flat and Kvco is 94 MHz/V. Before the fix code 11 did not reach 4.0 GHz there. The band search picks the code whose frequency at the middle tap (0.855 V) lies nearest 4.0 GHz, which is code 9 with its lock point at 0.88 V and 164 MHz/V there.

The start-up bench at slow (`signoff sim signoff/vigiq.toml startup --corner slow`, schematic, with the switch above `vb_sd` but 0.8 pF on it) gave 0 reversed starts at -40 and 125 C, with tank swings of 1.395 and 1.136 V, in 401 s of CPU.
