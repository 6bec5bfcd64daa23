# loop_filter: loop-gain window without C2

With R1 16 kohm, C1 90 pF and no C2, the bandwidth row (2.5 to 4 MHz) and the phase margin row (55 degrees or more) held together only for loop gains from 2.20e4 to 2.98e4 A Hz/V (Icp times Kvco), which is -14.2 to +16.5 % around its centre. The calibration's own error is larger than that: the chord against the slope can be 10 % off, the count 3.6 % and half a trim step 2.95 %. The limit at the top was the margin, set by the pole of R1 with the vctrl load.

We computed the window with `model/loop.py` (sampling delay of half a reference period, N = 32) for a vctrl load of 0.4 pF plus 1.6 to 2.2 pF of varactor behind its gate-bias network (pole near 4.5 MHz, zero near 5.2 MHz), and took the range in which both rows hold at every load.

| R1 | C1 | R3 | Window (A Hz/V) | Around its centre |
|---|---|---|---|---|
| 16 kohm | 90 pF | 130 ohm | 2.20e4 to 2.98e4 | -14.2 / +16.5 % |
| 12 kohm | 120 pF | 130 ohm | 2.94e4 to 4.57e4 | -19.8 / +24.7 % |
| 12 kohm | 100 pF | 130 ohm | 2.94e4 to 4.57e4 | -19.7 / +24.6 % |
| 10 kohm | 140 pF | 130 ohm | 3.61e4 to 5.48e4 | -18.8 / +23.2 % |

With R1 at 12 kohm the window is set by the bandwidth at both ends, and the margin stays at 57 degrees or more. A smaller R1 only moves the window up and costs current. C1 of 100 pF gives the same window with 0.5 degree less margin, so we kept 120 pF (twenty-four 5 pF plates, about 60,000 um2 of MIM). R3 makes no difference between 130 ohm and 400 ohm, and it stays at 130 ohm so that the pump node follows vctrl.

The centre of the window is 3.67e4 A Hz/V at 1.8 V, which is 240 uA at 153 MHz/V, the middle of the oscillator's 135 to 174 MHz/V. The middle pump current is therefore 240 uA. When R1 and Icp move together by +18 % and -15 % (the bias reference uses R1's resistor type) and C1 by 10 % either way, the window's edges move by under 1 %.
