# Loop bench: tuning runs read a growing oscillator at the wrong step

The band pick and the tuning fit read the frequency from 5 ns runs of the whole chip at 2.5 ps steps, from
3 ns on. Review case 15 showed such runs reading 50 to 60 MHz high at a hot corner, where the oscillator was
still growing. At tt the same deck (code 4, middle tap, schematic) run for 24 ns read 4.0137 GHz over 4 to 8 ns
and 4.0128 GHz over 12 to 16 ns, so even the typical oscillator is still moving at 5 ns.

A second error came from the step. The transistor cycles run at 5 ps, and trap's frequency error at 50 points a
tank cycle is larger than at 100. The same deck at 5 ps read 4.0088 GHz over 12 to 16 ns, 4.2 MHz below the
2.5 ps run. The fit then described an oscillator that the cycles do not have, and the difference alone would put a
phase ramp of about 8 ps a reference cycle into the transistor cycles (4.2 MHz over 4 GHz, times 8 ns).

The tuning runs now last 16 ns at the cycles' 5 ps limit and read the frequency over 8 to 16 ns. The bench prints
the largest difference between the two halves of that window (`tuning_drift_mhz`). They drop the divider and
the rotation detector, which cannot move the frequency with the divider held in reset, and keep the bias, both
div_input copies and the four buffers into 100 fF a side. A 16 ns run costs 12 to 17 s at tt against about
44 s for the old 5 ns run, so band search's eight runs (codes 0 and 15 for the span check, four steps, the
neighbour, the two other taps) take about 120 s.

Dropping those blocks was checked at tt on code 4 at the middle tap. With the divider released and
running the oscillator read 4.01703 GHz against 4.01699 GHz without it. With the PFD, pump and monitor kept,
the pump off and the PFD reset by one edge on ref and fb, it read 4.01695 GHz. Kept without that edge, the
PFD powered up in an undefined state and the oscillator read 4.0243 GHz, so a tuning deck that keeps the PFD
must reset it.

## Kicks on both tanks

The tuning runs kicked the I tank alone with 0.2 pC. With the larger clock buffers (note on the I/Q error)
the lowest band at slow grew from that kick by only about 1.6 % a ns, and in the CI-like run of commit
08461e1 code 15 at the middle tap swung 0.12 V after 16 ns, so band search had no frequency there and the
loop bench failed at slow. The runs now kick both tanks near their final swing, Q a quarter period after I,
as the model bench does. How fast the oscillator starts at the lowest bands is open (pending
`startup_low_band`).
