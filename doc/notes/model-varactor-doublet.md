# Model: the varactor doublet sits near the crossover

Each varactor group's gate is coupled to the tank through 1.6 pF of MIM and biased through 19 kΩ from a ladder tap. We expected the pole and zero of that network near 4.5 and 5.2 MHz, well above the loop's crossover of about 1.8 MHz. The model bench now fits the network from an AC run on vctrl and one settled run per group with its tap raised by 0.1 V (see the model design note), and the fitted pair lies much lower.

## Cause

The 19 kΩ resistors do not end on a stiff node. The low tap (0.44 of vdd) sits in the middle of a 60 kΩ ladder and sees about 15 kΩ, and the four low groups of the core push their current into it together, so each of them sees about 60 kΩ more at loop frequencies. The tap's 0.8 pF does not help much below 5 MHz. The high tap sits near vdd and sees about 3 kΩ, so the high groups see about 13 kΩ more. The low group also carries most of Kvco at the lock point, because its gates sit within 0.1 V of vctrl, on the varactor's steep part.

In a scratch AC run at tt (tree of commit 3d83ac1 with its own bias, band 5, vctrl 0.812 V), the voltage across the low groups fell to 0.944 of vctrl with its largest phase lag (1.8 degrees) near 1 MHz, and across the high groups to 0.86 with 4.2 degrees near 2.5 MHz.

## Fitted network

| Corner | Kvco low, high group (MHz/V) | Pole (MHz) | Zero (MHz) | Phase margin with, without (deg) | Bandwidth with, without (MHz) |
|---|---|---|---|---|---|
| tt | 102.1, 33.6 | 1.80 | 1.95 | 61.3, 62.2 | 2.89, 3.06 |
| slow | 76.0, 53.9 | 1.55 | 1.68 | 60.3, 61.1 | 2.74, 2.90 |
| fast | 121.6, 22.5 | 2.08 | 2.30 | 61.6, 62.8 | 2.94, 3.13 |

These come from the `model` bench (schematic) on the tree of commit 3d83ac1 with its own bias and filter (R1 16 kΩ, C1 90 pF, R3 0.1 kΩ). "Without" is the same loop with the 1 MHz capacitance on vctrl and no gate network, which is what the bench computed before. One R and one C stand for two different networks, so the fit is a compromise. It matches the admittance and the Kvco-weighted transfer within 1 % from 100 kHz to 100 MHz, and at 1.6 MHz the fitted transfer is 0.966 at -2.4 degrees against 0.957 at -2.1 degrees measured. At tt and fast the fitted fixed capacitance goes to zero, because the high groups set the admittance's fall while the low groups set the transfer's.

On the integrated design the high gate tap sits at 0.86 of vdd below an 8.3 kΩ top resistor, so the high groups see more ladder too, and the pair moved down to 1.16 and 1.26 MHz at tt, 1.00 and 1.09 MHz at slow and 1.50 and 1.66 MHz at fast (see the model results).

## Effect and fix

Near the crossover the tuning path loses about 4 % of its gain and 2 degrees, so the bandwidth falls by 5 to 6 % and the margin by 0.8 to 1.3 degrees. The trim target that centres the bandwidth rises by about 6 % at tt. The loop still meets both rows at every corner. The doublet would move above 4 MHz if the taps were held at loop frequencies, either by a stiffer ladder or by tap capacitors of some tens of picofarads, which is a change to `qvco_core` and is not made here.
