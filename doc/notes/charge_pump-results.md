# Charge pump results

All figures are from schematic simulation in ngspice, with the bias block as the reference unless a section says otherwise. Typical is tt, 1.8 V, 27 C. Slow is ss, 1.71 V, 125 C. Fast is ff, 1.89 V, -40 C. Each block bench is one deck set up for typical; slow and fast runs use scratch copies with the library corner, supply and `.temp` changed.

## Revision for 240 uA

The middle current is now 240 uA at code 16, for the wider loop-gain window of the revised filter. Every unit is 1.5 times as wide (7.5 um source, 3 um sink) at the same current density, and the local reference devices have the unit's widths, so the overdrive and the headroom are as before. The steering switches are 18 um and 6 um, the dummy's capacitor is 1.5 pF, the replica amplifier has eight units in each tail and fold, and a matching loop nulls the UP and DN difference (note on the charge at zero error). The tables below were made on the 160 uA pump and were not rerun. The trim ratios are unchanged by design.

With the matching loop's sink and fixed source taken out, DC operating points of the revised pump with the bias block give the following (scratch decks, schematic). The loop adds up to 25 uA either way on the DN side, which covers the differences below.

| Corner, code | UP / DN at 0.35 V | at vdd/2 | at vdd - 0.35 V |
|---|---|---|---|
| slow, 16 | 194.2 / 185.6 uA | 193.9 / 192.4 uA | 192.2 / 187.5 uA |
| slow, 31 | 365.3 / 348.1 uA | 362.7 / 356.1 uA | 355.0 / 354.6 uA |
| fast, 16 | 269.2 / 274.9 uA | 268.3 / 279.4 uA | 267.0 / 276.0 uA |
| fast, 31 | 505.9 / 517.1 uA | 505.5 / 522.1 uA | 500.8 / 523.5 uA |

At the window's ends the current falls by at most 3.5 % from its value at the middle (DN at 0.35 V, slow, code 16), so the output devices keep their headroom.

## Matching loop over the window

The matching loop's integrator has a complementary input pair folded into one cascoded mirror (note on the matching loop at the top of the window), and it nulls the current that the follower carries through a sense resistor (note on the matching loop under mismatch). The `pump_match` bench (`vigiq/pump_match.py`) holds the pump idle and ramps `out` from 0.3 V to vdd - 0.3 V at codes 0, 16 and 31. With `signoff sim signoff/vigiq.toml pump_match --corner tt,slow,fast -j 3` on commit 36017fe (schematic, no mismatch), UP less DN stays within 0.07 % and the dummy within 1.71 mV of `out` between 0.35 V and vdd - 0.35 V, which holds the monitor's window. Started from `en` low at code 16, the loop settles within 0.2 % and 0.5 mV in 0.25 to 0.35 us, with at most three reversals of decaying size.

With the kit's mismatch (two samples a corner, same commit) UP less DN stays within 0.25 % and the dummy within 6.3 mV of `out`, and every start settles within 0.43 us. The samples and the offset budget by device group are in the note on the matching loop under mismatch.

## Current at each trim code

Scratch DC run at typical with the bias block, the up and down currents each held into `out` at 0.9 V. This run was made before the local reference device was narrowed from 1.94 to 1.71 um, which scales every code by the same factor, so the currents below are 13 % above the committed pump's and the ratios hold. The nominal column is `RELATIVE_CURRENT` of `model/pump_trim.py`.

| Code | Iup | Idn | Mean over code 16 | Nominal | Step |
|---|---|---|---|---|---|
| 0 | 93.0 uA | 93.2 uA | 0.5150 | 0.5155 |  |
| 1 | 98.4 uA | 98.6 uA | 0.5453 | 0.5458 | 5.9 % |
| 2 | 103.9 uA | 104.1 uA | 0.5756 | 0.5761 | 5.6 % |
| 3 | 109.4 uA | 109.6 uA | 0.6058 | 0.6064 | 5.3 % |
| 4 | 114.8 uA | 115.1 uA | 0.6361 | 0.6367 | 5.0 % |
| 5 | 120.3 uA | 120.5 uA | 0.6664 | 0.6671 | 4.8 % |
| 6 | 125.8 uA | 126.0 uA | 0.6967 | 0.6974 | 4.5 % |
| 7 | 131.2 uA | 131.5 uA | 0.7270 | 0.7277 | 4.3 % |
| 8 | 136.7 uA | 137.0 uA | 0.7572 | 0.7580 | 4.2 % |
| 9 | 142.2 uA | 142.5 uA | 0.7875 | 0.7884 | 4.0 % |
| 10 | 147.6 uA | 147.9 uA | 0.8178 | 0.8187 | 3.8 % |
| 11 | 153.1 uA | 153.4 uA | 0.8480 | 0.8490 | 3.7 % |
| 12 | 158.6 uA | 158.9 uA | 0.8783 | 0.8793 | 3.6 % |
| 13 | 164.0 uA | 164.4 uA | 0.9086 | 0.9096 | 3.4 % |
| 14 | 169.5 uA | 169.8 uA | 0.9389 | 0.9400 | 3.3 % |
| 15 | 174.9 uA | 175.3 uA | 0.9691 | 0.9703 | 3.2 % |
| 16 | 181.4 uA | 180.0 uA | 1.0000 | 1.0000 | 3.2 % |
| 17 | 192.1 uA | 190.6 uA | 1.0588 | 1.0588 | 5.9 % |
| 18 | 202.7 uA | 201.2 uA | 1.1176 | 1.1176 | 5.6 % |
| 19 | 213.4 uA | 211.8 uA | 1.1763 | 1.1765 | 5.3 % |
| 20 | 224.1 uA | 222.3 uA | 1.2351 | 1.2353 | 5.0 % |
| 21 | 234.7 uA | 232.9 uA | 1.2939 | 1.2941 | 4.8 % |
| 22 | 245.4 uA | 243.5 uA | 1.3527 | 1.3529 | 4.5 % |
| 23 | 256.0 uA | 254.1 uA | 1.4114 | 1.4118 | 4.3 % |
| 24 | 266.7 uA | 264.7 uA | 1.4702 | 1.4706 | 4.2 % |
| 25 | 277.3 uA | 275.2 uA | 1.5289 | 1.5294 | 4.0 % |
| 26 | 288.0 uA | 285.8 uA | 1.5877 | 1.5882 | 3.8 % |
| 27 | 298.7 uA | 296.4 uA | 1.6464 | 1.6471 | 3.7 % |
| 28 | 309.3 uA | 307.0 uA | 1.7052 | 1.7059 | 3.6 % |
| 29 | 320.0 uA | 317.6 uA | 1.7639 | 1.7647 | 3.4 % |
| 30 | 330.6 uA | 328.1 uA | 1.8227 | 1.8235 | 3.3 % |
| 31 | 341.3 uA | 338.7 uA | 1.8814 | 1.8824 | 3.2 % |

The measured ratios stay within 0.1 % of the nominal table, the largest step is 5.9 % and the reach is 3.65 : 1. The committed pump was not rerun in DC. The pump bench prints its nominal current at the chosen trim.

## Mismatch over the window

From the same pump before the reference device was narrowed (currents 13 % higher), typical, DC sweep of `out`:

| Code | Iup / Idn at 0.35 V | at 0.9 V | at 1.45 V |
|---|---|---|---|
| 0 | 93.0 / 92.7 uA | 93.0 / 93.2 uA | 92.1 / 93.2 uA |
| 16 | 181.5 / 178.8 uA | 181.4 / 180.0 uA | 178.9 / 180.1 uA |
| 31 | 341.4 / 334.4 uA | 341.3 / 338.7 uA | 332.0 / 338.8 uA |

The mismatch stays within 2.1 % over the window at typical. `benches/blocks/charge_pump_dc.spice` now sweeps codes 0, 8, 15, 16, 24 and 31 with the bench's 20 uA stand-in for the bias block, and was not run in this round.

## Charge at zero phase error

With `out` held at 0.9 V by a source and trim 16, the PFD and pump leave +0.39 fC a cycle at typical, +0.93 fC at slow and +0.35 fC at fast (scratch copies of `charge_pump_tran.spice` with the bias block), and +0.78 fC at slow with `out` at 0.764 V. With trim 10 and `out` at 0.944 V the slow corner gives -1.30 fC. The pump bench, with the filter on `out`, gives +0.70 fC at typical.

## Spur at the lock point and near the window's top

The pump bench now repeats its zero-charge search with vctrl at vdd - 0.45 V, at the same band and trim, and takes Kvco there from a parabola through the middle tap, the high tap and that point. It prints the second spur as `spur_top_dbc` beside the row's `spur_dbc`. `signoff sim signoff/vigiq.toml pump --corner tt,slow,fast -j 2`, schematic pump with the extracted core, with the complementary matching loop before `match` was preset while disabled. The same command on a copy of the tree with the preset, run one corner at a time, printed the same spurs and offsets at all three corners, with ripples within 0.005 uV.

| Figure | tt | slow | fast |
|---|---|---|---|
| Band, trim | 2, 18 | 3, 14 | 2, 18 |
| Lock point, Kvco there | 0.793 V, 150.4 MHz/V | 0.862 V, 174.2 MHz/V | 0.923 V, 146.9 MHz/V |
| Net charge at zero error, static offset | +0.07 fC, -0.28 ps | -0.83 fC, +3.85 ps | -0.82 fC, +2.90 ps |
| Ripple at 125 MHz, spur (row `spur`) | 26.7 uV, -95.87 dBc | 29.5 uV, -93.75 dBc | 18.2 uV, -99.43 dBc |
| vdd - 0.45 V, Kvco there | 1.35 V, 172.0 MHz/V | 1.26 V, 136.6 MHz/V | 1.44 V, 163.7 MHz/V |
| Net charge at zero error, static offset | +2.08 fC, -9.05 ps | +1.72 fC, -12.24 ps | +1.99 fC, -7.08 ps |
| Ripple at 125 MHz, spur (`spur_top_dbc`) | 144.7 uV, -80.04 dBc | 263.6 uV, -76.83 dBc | 94.0 uV, -84.22 dBc |

The CI-like run of commit 90986b2, with the first matching loop, gave -96.32, -92.65 and -97.59 dBc at the lock point.

Near the top the pump leaves +1.7 to +2.1 fC a cycle at zero phase error instead of -0.8 to +0.1 fC, so the offset that nulls it moves to -7 to -12 ps and the ripple grows five to nine times. The spur there is still more than 34 dB inside the specification's -42 dBc. The cause of the larger charge near the top was not looked into.
