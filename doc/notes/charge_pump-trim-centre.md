# Charge pump: trim centre and reach

The 4-bit pump gave 51 to 147 uA in 6.25 uA steps around trim 8 at 100 uA. The closed loop showed that trim 8 served a 200 MHz/V oscillator, while an 86 MHz/V part needed 232 uA and stopped at 143.75 uA, 62 % of the loop gain it needed. With the oscillator's revised gain of 95 to 240 MHz/V around 150 MHz/V, and with margin for the calibration's own error, the trim must reach at least 3 : 1 in steps of 6 % or less. No binary trim on a fixed base does both, because a base large enough for 6 % steps leaves too little reach.

We now use 17 fixed units and 1, 2, 4 and 8 trimmed units (f), and bit 4 switches in a companion for every unit, built from the same cell at 0.94 of its width. The current is (17 + f) units, or 1.94 (17 + f) units with bit 4 set, which is monotonic with steps of 3.0 to 5.9 % and a reach of 3.65 : 1. Code 16 is the middle, at 160 uA for a 150 MHz/V part. `model/pump_trim.py` holds the nominal table that the controller's rule and the model use.

The companions run at the unit's current density, so the mirrors keep their overdrive at every code. The steering switches carry up to 340 uA at code 31, so they grew to 12 um (PMOS) and 4 um (NMOS).

The first cut copied 9.7 uA from the 20 uA `ibias` device with a 1.94 um wide copy of it, by width ratio. With the bias block as the reference it gave 181 uA at code 16 (scratch DC run at typical), so the local reference device is now 1.71 um wide, for 160 uA.
