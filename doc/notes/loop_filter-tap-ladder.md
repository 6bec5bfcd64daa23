# loop_filter: tap step narrowed by the ladder's power switches

`benches/blocks/loop_filter_taps.spice` first showed a low-to-high tap step 0.8 % short of vdd/6, and the mid tap 1.5 mV below vdd/2. The header and footer that power the 30 kohm ladder during hold added about 220 ohm in series with it.

We widened the header to 40 um and the footer to 20 um. The step is now 0.37 to 0.43 % short over the three corners, and the mid tap is within 1.7 mV of vdd/2. The loop-gain calibration sees this as a fixed gain error well inside its 3 % trim step. A shorter end unit in the ladder could cancel the rest, at the cost of a corner-dependent error.
