# Pump bench results

The pump bench (`python3 -m vigiq.pump`, row `spur`) measures the reference spur on transistors. It first finds the band and trim as the controller would: the band search of `model/rules.py` on settled runs of the oscillator with its buffers and receivers at the middle tap, then the loop-gain rule on 16384-cycle counts at the two taps on the lock point's side. The VCO gain is the slope at 4.0 GHz of a parabola through the three taps of the chosen band.

It then runs the PFD, pump, filter, bias block and vctrl monitor as transistors, with the oscillator switched off so that its varactors load vctrl at the tank's rest voltage, and vctrl starting at the lock voltage. ref and fb are 125 MHz clocks through 50 ohm with 50 ps edges. A first run at zero phase error gives the net charge a cycle. Further runs (up to three) move fb by the offset at which the charge is zero, and the ripple on vctrl is read in the run nearest zero charge, over the last two of three cycles, after removing the drift. The spur is 20 log10(Kvco V1 / (2 f_ref)) for the ripple's 125 MHz component V1.

In most of these runs codes 0 and 15 differed by 27 to 33 counts at the middle tap, under the band search's bar of 40 at the time, so the rule stopped with `frozen` and the bench took the same pick without that test. The bar is now 16 counts (note on the loop bench's band span), and the bench stops on any failed band search, as the controller does.

## Figures

Schematic, `signoff sim signoff/vigiq.toml pump --corner CORNER`, run on copies of the tree with the revised pump (240 uA at code 16, matching loop) and filter (R1 12 kohm, C1 120 pF, R3 130 ohm, taps at 4/12, 1/2 and 8/12 of vdd), with the controller's rules of the same tree (`TRIM_TARGET` 188).

| Corner | Band | Trim | Lock vctrl | Kvco | Nominal Icp | Net charge at zero error | Static offset | Ripple at 125 MHz | Spur | CPU |
|---|---|---|---|---|---|---|---|---|---|---|
| typical | 5 | 14 | 0.817 V | 164.4 MHz/V | 225.6 uA | -0.26 fC | +1.1 ps | 25.7 uV | -95.4 dBc | 659 s |
| slow | 6 | 14 | 0.734 V | 172.6 MHz/V | 214.3 uA | -1.09 fC | +5.1 ps | 46.6 uV | -89.9 dBc | 645 s |
| fast | 5 | 12 | 0.952 V | 159.2 MHz/V | 221.6 uA | -0.81 fC | +3.6 ps | 26.2 uV | -95.5 dBc | 674 s |

The limit is -42 dBc. The spur at zero error, before the offset run, is -90.5, -79.7 and -83.7 dBc at typical, slow and fast.

### Crossings

Schematic, `signoff sim signoff/crossings.toml pump --corner CORNER`, on the same tree. `fast_high_passives` was not run.

| Crossing | Band | Trim | Lock vctrl | Kvco | Net charge at zero error | Static offset | Spur | CPU |
|---|---|---|---|---|---|---|---|---|
| slow_cold | 5 | 13 | 0.963 V | 179.0 MHz/V | -0.02 fC | +0.1 ps | -99.4 dBc | 604 s |
| fast_hot | 9 | 16 | 0.874 V | 161.3 MHz/V | -1.45 fC | +6.3 ps | -88.7 dBc | 600 s |
| slow_low_passives | 9 | 13 | 0.845 V | 166.9 MHz/V | -1.96 fC | +8.0 ps | -91.8 dBc | 859 s |

### Earlier runs

The rows below are from the first revision of the filter (R1 16 kohm, C1 90 pF) and the 160 uA pump, before the matching loop. The typical run and the first slow row are that bench and filter with the 1.9 ps step limit. The rows marked 9.7 ps are from the step before: the filter had R1 18 kohm and C1 65 pF, and the bench a 9.7 ps step limit, which overstates the net charge (note on the bench's step limit). The CI run of commit 3514202 gave +0.72, +7.66 and -5.25 fC at zero error at typical, slow and fast.

| Corner | Band | Trim | Lock vctrl | Kvco | Net charge at zero error | Static offset | Ripple at 125 MHz | Spur | CPU |
|---|---|---|---|---|---|---|---|---|---|
| typical | 5 | 18 | 0.807 V | 131 MHz/V | +0.70 fC | -3.9 ps | 49 uV | -91.8 dBc | 695 s |
| slow | 6 | 18 | 0.723 V | 126 MHz/V | +7.25 fC | -50.1 ps | 22 uV | -99.2 dBc | 771 s |
| slow (9.7 ps step) | 3 | 10 | 0.944 V | 200 MHz/V | +5.00 fC | -47.7 ps | 1.9 uV | -116.3 dBc | 301 s |
| fast (9.7 ps step) | 0 | 15 | 0.938 V | 152 MHz/V | -7.28 fC | +34.6 ps | 81 uV | -86.2 dBc | 436 s |

The limit is -42 dBc. The bench's own slow deck rerun with a 1.9 ps step gave -0.88 fC at zero error instead of +5.00 fC. At typical the second and third harmonics give -97.4 and -100.4 dBc. At the fast corner the fastest band, code 0, only just reaches 4.0 GHz at the middle tap (4.001 GHz). The oscillator changed between these runs, so the band, trim and Kvco differ from run to run. With the 1.9 ps step a corner takes 695 to 771 s of CPU, over the 10 minutes we aimed for, most of it in the pump transients (214 to 305 s each).

## Net charge at zero error

The charge at zero error of the first revision came from the UP and DN mismatch that the replica amplifier had to carry into the dummy node, not from the filter (note on the charge at zero error). With the matching loop the bench finds about -1 fC at every corner it ran, worth 4 to 5 ps of static offset.
