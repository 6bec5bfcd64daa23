# Model: filter fit started from the wrong plateau

The model takes R1, C1, C2, R3 and C3 from an AC run of the loop filter with the pump and the vctrl monitor on its nodes, fitted in log magnitude and phase to the impedance at the pump node and the transfer impedance to vctrl from 10 kHz to 10 GHz.

## What went wrong

The first starting point took R1 as the smallest impedance on the sweep, which is C2's reactance at 10 GHz (18 Ω), not R1's plateau. The fit went out of range and missed the run by 1.4 in log magnitude, so the bench stopped (scratch run at tt, schematic, first-cut filter).

## Fix

R1 now starts from the largest real part of the pump node's impedance, C2 from the reactance at the top of the sweep, C1 from the reactance at the bottom, and R3 C3 from the frequency where the ratio of the two impedances falls by 3 dB. The fit is bounded to a factor of 150 either side of that start and is tried from three splits of C2 against C3. On the first-cut filter it returns 20.25 kΩ, 20.0 pF, 0.90 pF, 5.09 kΩ and 0.46 pF.

## Slow corner

At the slow corner (high R and C, 125 °C) the best lumped fit of the revised filter still missed the AC run by 0.079 in log magnitude at 0.1 to 1 GHz, because the poly resistors carry their own distributed capacitance, and the bench stopped at a limit of 0.05. Fitting only up to 200 MHz removed the misfit but left R3 and C3 undetermined, since their pole sits near 4 GHz, and returned 452 kΩ for R3. The fit therefore keeps the whole sweep and accepts up to 0.1. At slow it returns 21.3 kΩ, 72.8 pF, 0.094 pF, 0.90 kΩ and 0.046 pF, with the largest misfit 4.6 % at 100 MHz and 1.5 % at 1 MHz.
