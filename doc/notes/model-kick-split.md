# Model: the kicked run stays one run for both tanks

To shorten the model bench we tried one kicked run a tank, so that the ip and qp runs could go side by side with the unkicked run. At tt the figures held (QVCO jitter 0.0757 against 0.0755 ps). At slow the QVCO's jitter went from 0.123 to 0.646 ps with the qp kicks at the start of their own run, and to 0.504 ps with the qp kicks at their old times (`model` bench, slow, schematic, tree of commit 3d83ac1). The free-running noise at 1 MHz went from -114.3 to -100.0 and -102.2 dBc/Hz.

## Cause

At slow a kick has not quite settled within its 1 ns gap, and the shift that is left over is read as part of the next kick. In one run the last ip kick's remainder lands on the first qp kick. In two runs the last ip kick is read over a longer window (370 against 250 in units of 1e9 rad/C) and the first qp kick against a clean start (-271 against -147). Every other kick reads the same to within one unit.

That moves each tank's ISF mean by about 1 % of its peak. The QVCO's flicker noise enters through the square of that mean, which is close to zero here, so a 1 % change is a factor of four in the QVCO's share of the jitter at slow. The total moved from 1.78 to 1.85 ps.

## Fix

The bench keeps one kicked run for both tanks, with the same deck as before, and runs it beside the unkicked run. The figures are the old ones. The QVCO's flicker term at slow is only good to about this factor, because the kicks do not settle fully at 1 ns. A longer gap would cost run time and is left for when the QVCO's share matters.
