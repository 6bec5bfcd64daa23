# Wide varactor instance reads a Q near 4

We first drew each varactor as one `pfet_01v8` instance of 190 um. The tank amplitude at code 0 then fell from 0.46 V to 0.35 V per node when vctrl went from 0.9 V to 0.35 V, and the tuning curve at code 8 turned back on itself (3.88 GHz at 0.35 V, 3.84 GHz at 0.9 V, 3.88 GHz at 1.45 V).

The kit's pfet model runs with `rbodymod = 1`, which puts a fixed body resistance in every instance whatever its width. With the well on vctrl the varactor's charge flows through that resistance, so the Q at 4 GHz drops with width: about 67 for a 10 um cell and about 3.6 for a single 190 um instance at vctrl = 0.35 V. At low vctrl the varactor was then the largest loss in the tank after the coil, and the amplitude change it caused moved the stack capacitance enough to cancel the tuning.

We now repeat a 10 um cell (13 per node), which is also how the layout contacts the well. `qvco_varactor.sp` prints the Q of the cell and of the single wide instance side by side, and `qvco_tune.sp` shows the monotonic curve that results.
