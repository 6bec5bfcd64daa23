# Model: charge kicks read on one tank only

The ISF comes from 20 charge kicks of 10 fC on `ip` and 20 on `qp`, 1 ns apart, in one transient of the QVCO with its loads, against an unkicked run from the same start.

## What went wrong

The first reading took the phase shift of each kick from the I tank's zero crossings alone, and each tank's kicks were referred to a window that started at the beginning of the run. A kick on one tank leaves two modes behind it: the common phase of both tanks, which is the oscillator's phase, and a relative phase between the tanks, which the coupling pulls back only over a few nanoseconds. One nanosecond after a kick the relative mode had not died, so the I tank's reading mixed the two. On the scratch run at tt (band code 4, vctrl 0.83 V, schematic) the I-only reading of the `qp` kicks differed from the common phase by up to 1.4e11 rad/C against a peak of 4.7e11 rad/C, and the first `qp` kick came out at 7.5e11 rad/C because its reference window held all twenty `ip` kicks.

## Fix

Every kick now reads the mean of the I and Q tanks' phase advance, which cancels the relative mode to first order, and all forty kicks form one sequence, so each shift is the settled level after it less the settled level after the kick before. Reading the last 30 % instead of the last 50 % of each gap moves the shifts by under 0.2e11 rad/C (4 % of the peak), so the gap is long enough for the common phase. The unit tests hold a synthetic pair of tanks with a slow relative mode, which the single-tank reading gets wrong and the two-tank reading gets right.
