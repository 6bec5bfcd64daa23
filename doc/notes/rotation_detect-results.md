# rotation_detect: simulated figures

These figures come from `benches/blocks/rotation_detect_tran.spice` and `rotation_detect_enable.spice`, run with `ngspice -b` at tt (1.8 V, 27 °C), ss (1.71 V, 125 °C) and ff (1.89 V, −40 °C), the corners through copies of the decks with the `.lib` section, supply and `.temp` changed. Two div_input copies drive the detector from 4.0 GHz sines (1.0 V common mode, 0.5 V peak, 100 Ω a side), each with a div2_cml clock-input equivalent beside it. `q_leads` carries 5 fF.

| Q against I | `en` | `q_leads` tt | ss | ff | Current tt | ss | ff |
|---|---|---|---|---|---|---|---|
| lagging 90 degrees | high | 0 V | 0 V | 0 V | 0.95 mA | 0.93 mA | 0.94 mA |
| leading 90 degrees | high | 1.80 V | 1.71 V | 1.89 V | 1.00 mA | 0.96 mA | 1.01 mA |
| lagging 60 degrees | high | 0 V | 0 V | 0 V | 0.95 mA | 0.93 mA | 0.94 mA |
| leading 60 degrees | high | 1.80 V | 1.71 V | 1.89 V | 1.00 mA | 0.96 mA | 1.01 mA |
| leading or lagging 90 degrees | low | 0 V | 0 V | 0 V | 1 nA | 17 nA | 0.6 nA |

`q_leads` stays within 0.1 mV of its rail over the 4 ns measured window in every case. The current is lower with `q_leads` low because the readout amplifier's output branch then carries nothing. A scratch run at tt with Q at ±30, ±15 and ±5 degrees also gave the right answer each time.

In `rotation_detect_enable.spice` (Q leading, `en` high from 2 to 12 ns):

| Figure | tt | ss | ff |
|---|---|---|---|
| `q_leads` high after `en` rises | 0.09 ns | 0.11 ns | 0.07 ns |
| `q_leads` low after `en` falls | 0.09 ns | 0.12 ns | 0.08 ns |
| Current while enabled | 1.04 mA | 0.99 mA | 1.05 mA |
| `vbn` disturbance at the edges | 24 mV | 25 mV | 23 mV |

Input capacitance of a second detector driven directly by 4.0 GHz CML sines (1.6 V common mode, 0.22 V peak, through 360 Ω):

| Input | tt enabled | tt disabled | ss enabled | ff enabled |
|---|---|---|---|---|
| ckp | 8.20 fF | 5.84 fF | 8.17 fF | 8.20 fF |
| dp | 8.49 fF | 5.76 fF | 8.45 fF | 8.49 fF |

The 0.3 fF between clock and data sits on div_input's output, behind its cascode, and the tank nodes see about 0.02 fF of it at most (see the div_input figures).

## Temperature ends

The start-up row runs at −40 and 125 °C, so `rotation_detect_tran.spice` was also run at both ends of each corner (scratch copies with `.lib`, supply and `.temp` changed, Q at ±90 degrees). `q_leads` stays at its rail in every case:

| Corner | Q lagging, −40 °C | Q leading, −40 °C | Q lagging, 125 °C | Q leading, 125 °C |
|---|---|---|---|---|
| tt, 1.8 V | 0 V | 1.80 V | 0.08 mV | 1.80 V |
| ss, 1.71 V | 0 V | 1.71 V | 0.03 mV | 1.71 V |
| ff, 1.89 V | 0 V | 1.89 V | 0.32 mV | 1.89 V |

`q_leads` rises 0.07 to 0.12 ns after `en` at all six. The readout amplifier runs short of current at ss and −40 °C, which the note on the readout current describes.
