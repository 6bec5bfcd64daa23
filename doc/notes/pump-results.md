# Pump bench results

The pump bench (`python3 -m vigiq.pump`, row `spur`) measures the reference spur on transistors. It first finds the band and trim as the controller would: the band search of `model/rules.py` on settled runs of the oscillator with its buffers and receivers at the middle tap, then the loop-gain rule on 16384-cycle counts at the two taps on the lock point's side. The VCO gain is the slope at 4.0 GHz of a parabola through the three taps of the chosen band.

It then runs the PFD, pump, filter, bias block and vctrl monitor as transistors, with the oscillator switched off so that its varactors load vctrl at the tank's rest voltage, and vctrl starting at the lock voltage. ref and fb are 125 MHz clocks through 50 ohm with 50 ps edges. A first run at zero phase error gives the net charge a cycle. Further runs (up to three) move fb by the offset at which the charge is zero, and the ripple on vctrl is read in the run nearest zero charge, over the last two of three cycles, after removing the drift. The spur is 20 log10(Kvco V1 / (2 f_ref)) for the ripple's 125 MHz component V1.

In most of these runs codes 0 and 15 differed by 27 to 33 counts at the middle tap, under the band search's bar of 40 at the time, so the rule stopped with `frozen` and the bench took the same pick without that test. The bar is now 16 counts (note on the loop bench's band span), and the bench stops on any failed band search, as the controller does.

## Figures

Schematic, `signoff sim signoff/vigiq.toml pump --corner CORNER`. The typical run and the first slow row are the committed bench and filter (R1 16 kohm, C1 90 pF, R3 130 ohm, 1.9 ps step limit). The rows marked 9.7 ps are from the step before: the filter had R1 18 kohm and C1 65 pF, and the bench a 9.7 ps step limit, which overstates the net charge (note on the bench's step limit). The fast corner was not rerun.

| Corner | Band | Trim | Lock vctrl | Kvco | Net charge at zero error | Static offset | Ripple at 125 MHz | Spur | CPU |
|---|---|---|---|---|---|---|---|---|---|
| typical | 5 | 18 | 0.807 V | 131 MHz/V | +0.70 fC | -3.9 ps | 49 uV | -91.8 dBc | 695 s |
| slow | 6 | 18 | 0.723 V | 126 MHz/V | +7.25 fC | -50.1 ps | 22 uV | -99.2 dBc | 771 s |
| slow (9.7 ps step) | 3 | 10 | 0.944 V | 200 MHz/V | +5.00 fC | -47.7 ps | 1.9 uV | -116.3 dBc | 301 s |
| fast (9.7 ps step) | 0 | 15 | 0.938 V | 152 MHz/V | -7.28 fC | +34.6 ps | 81 uV | -86.2 dBc | 436 s |

The limit is -42 dBc. The bench's own slow deck rerun with a 1.9 ps step gave -0.88 fC at zero error instead of +5.00 fC. At typical the second and third harmonics give -97.4 and -100.4 dBc. At the fast corner the fastest band, code 0, only just reaches 4.0 GHz at the middle tap (4.001 GHz). The oscillator changed between these runs, so the band, trim and Kvco differ from run to run. With the 1.9 ps step a corner takes 695 to 771 s of CPU, over the 10 minutes we aimed for, most of it in the pump transients (214 to 305 s each).

## Net charge at zero error

With `out` held by a source, the PFD and pump leave under 1.3 fC a cycle at every corner (note on the PFD's switch overlap), and the typical bench run with the filter gives +0.70 fC. The final slow run with the committed filter and the 1.9 ps step found +7.25 fC at zero error (band 6, trim 18, lock at 0.723 V), against +0.78 fC for the pump held at 0.764 V at trim 16, so the charge with the filter on `out` at some lock points is not understood yet. The loop removes this charge with the static offset, which the lock figure does not count, and the spur is read at that offset.
