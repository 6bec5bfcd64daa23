# Model: band search on an oscillator that had not settled

The model's band search applies the controller's rule to the frequency of the QVCO with its loads at the middle tap, one run per code.

## What went wrong

The runs first lasted 5 ns from a single 0.2 pC kick on the I tank, with a 1.25 ps step. After the varactor moved to gates biased from a ladder through resistors, code 15 at tt was still falling at 5 ns (from 3.85 GHz after 1.5 ns to 3.72 GHz in the last cycles), and code 0 read 4.16 GHz. The span of 30 counts in 256 reference cycles is below the rule's 40, so the band search ended `frozen` and the bench stopped (model bench at tt, schematic).

## Fix

Every frequency run now starts from kicks on both tanks near their final swing, Q a quarter period after I, as the tuning bench does, and lasts 8 ns with a 5 ps step. When the last nanosecond and the one before it differ by more than 0.15 %, the point is run again for 16 ns, and a point that has still not settled stops the bench. The kick runs for the ISF start at 8 ns from the same kicks.
