# Loop filter results

The filter is R1 in series with C1 from the pump node to ground, and R3 from the pump node to vctrl. There is no C2 or C3 of MIM, because the vctrl load itself sits where C2 would be and any MIM there costs phase margin. R1 and C1 were revised for a wider loop-gain window (note on the loop-gain window), together with a middle pump current of 240 uA.

| Part | Value | Device |
|---|---|---|
| R1 | 12 kohm | `res_high_po_0p35`, l = 11.09 um, the bias reference's type |
| C1 | 120 pF | twenty-four 49.85 um `cap_mim_m3_1` plates, about 60,000 um2 |
| C2 | none | |
| R3 | 130 ohm | `res_high_po_5p73`, l = 1 um |
| C3 | none | the varactors, monitor and switches on vctrl |

## vctrl load

The load was measured with small-signal AC runs at the operating point, with the oscillator's current core (scratch decks, typical):

| What | 0.4 V | 0.9 V | 1.4 V |
|---|---|---|---|
| qvco with bias, code 8, first varactor network | 1.67 pF | 0.94 pF | 0.71 pF |
| qvco with bias, code 8, varactors coupled through MIM | 2.48 pF | 1.94 pF | 1.37 pF |

With the second network, an AC current into the pump node of the whole pump-bench circuit (PFD, pump at trim 16, filter, monitor, bias and the oscillator switched off at code 4, vctrl at 0.92 V) fits 0.26 pF on the pump node and 2.75 pF on vctrl, with R1, C1 and R3 left free in the fit (17.7 kohm, 62.9 pF and 166 ohm for the earlier 18 kohm, 65 pF and 130 ohm). The well-to-substrate junctions of the varactors are not in the kit's pfet model and are not counted.

## Calibration taps

The hold ladder is twelve equal units of about 2.5 kohm, and the taps sit at 4/12, 1/2 and 8/12 of vdd, so neighbouring taps are vdd/6 apart. `cal_sel` keeps its encoding (low 00, mid 01, high 10). The ladder's source resistance is 6.7 kohm at the outer taps and 7.5 kohm at the middle one, and the hold switch adds at most 0.4 kohm at slow. After a tap change the filter settles with (R_tap + R1 + R3) times C1, about (7.5 + 0.4 + 12 + 0.13) kohm times 120 pF, or 2.4 us, so a count must wait about 12 us to start within 1 % of the tap step.

## Hand calculation for the first revision


This section holds the first revision (R1 16 kohm, C1 90 pF). We used `model/loop.py` (open loop with the PFD's sampling delay of half a reference period) at the middle of the trim, 160 uA at 1.8 V and Kvco 150 MHz/V, with 0.26 pF on the pump node. At the corners Icp follows vdd over the bias resistor, R1 and R3 follow the kit's high_po sheet resistance (+13.8 % at slow, -14.8 % at fast) and C1 the MIM corner (+11.5 %, -11 %). The vctrl load is taken from typical at every corner.

| Corner | vctrl load | Crossover | Zero | Phase margin | Closed-loop bandwidth | C1 over the pump node's whole capacitance |
|---|---|---|---|---|---|---|
| typical | 2.20 pF | 1.72 MHz | 111 kHz | 61.2 deg | 2.83 MHz | 37 |
| typical | 2.75 pF | 1.66 MHz | 111 kHz | 57.7 deg | 2.78 MHz | 30 |
| typical | 3.30 pF | 1.61 MHz | 111 kHz | 54.6 deg | 2.70 MHz | 25 |
| slow | 2.75 pF | 1.56 MHz | 87 kHz | 56.8 deg | 2.61 MHz | 33 |
| fast | 2.75 pF | 1.77 MHz | 146 kHz | 58.8 deg | 2.96 MHz | 27 |

The pole of R3 with the two node capacitances lies above 4 GHz, so it costs nothing. The second pole, R1 with the whole 3 pF, is the one that limits the margin.

With the first varactor network (about 1 pF on vctrl) R1 18 kohm and C1 65 pF gave 2.06 MHz, 69.8 degrees and 3.08 MHz at typical. The new network nearly tripled the load, and with the middle current held at 160 uA the crossover had to come down to keep 55 degrees. The margin is short of the 60 degrees we aimed for, and the closed loop sits in the lower part of its window. Keeping 2 MHz and 60 degrees with 2.75 pF would take about 2.6 times the loop gain (Icp near 420 uA at 150 MHz/V) with R1 near 7 kohm, which the pump was not redesigned for in this round.
