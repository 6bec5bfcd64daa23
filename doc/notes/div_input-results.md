# div_input: simulated figures

These figures come from `benches/blocks/div_input_tran.spice`, run with `ngspice -b` at tt (1.8 V, 27 °C), ss (1.71 V, 125 °C) and ff (1.89 V, −40 °C), the corners through copies of the deck with the `.lib` section, supply and `.temp` changed. The bench holds three copies. The I copy drives a div2_cml clock-input equivalent (nfet_01v8, 4 µm a side, 0.8 mA tail, 10 fF of wire a side) and rotation_detect's clock input. The Q copy drives rotation_detect's data input and an equal dummy. A third copy drives only 10 fF of wire a side and gives the lightest load. Each is fed from a sine at 1.0 V common mode and 0.5 V peak through 100 Ω a side, with Q lagging I by 90 degrees.

| Figure | tt | ss | ff |
|---|---|---|---|
| Supply current, I copy | 1.01 mA | 1.00 mA | 0.98 mA |
| Swing per side at 3.5 / 4.0 / 4.7 GHz | 0.46 / 0.47 / 0.47 V | 0.47 / 0.47 / 0.47 V | 0.44 / 0.44 / 0.44 V |
| Output common mode | 1.617 V (vdd − 0.18) | 1.521 V (vdd − 0.19) | 1.716 V (vdd − 0.17) |
| Duty cycle, 3.5 to 4.7 GHz | 50.00 % | 50.00 % | 50.00 % |
| Delay at 3.5 / 4.0 / 4.7 GHz | 18.3 / 18.0 / 17.6 ps | 22.0 / 21.7 / 21.2 ps | 16.2 / 15.9 / 15.6 ps |

Input capacitance per tank node at 4.0 GHz, taken from the fundamental of the current through the 100 Ω source resistor:

| Load | tt | ss | ff |
|---|---|---|---|
| I copy, full load, detector enabled | 21.406 fF | 22.436 fF | 20.809 fF |
| I copy, full load, detector disabled | 21.410 fF | 22.441 fF | 20.812 fF |
| Q copy, full load, detector enabled | 21.391 fF | 22.432 fF | 20.788 fF |
| Q copy, full load, detector disabled | 21.393 fF | 22.435 fF | 20.790 fF |
| Wire-only copy | 21.421 fF | 22.457 fF | 20.823 fF |
| Largest spread over these loads | 0.030 fF | 0.026 fF | 0.035 fF |

The largest spread is 0.0017 % of the 2.1 pF tank, against the 0.4 % that costs about 2 degrees of I/Q error. Between the I and Q copies themselves the difference is 0.021 fF or less.

The same deck also runs the ends of the input range at 4.0 GHz with the detector enabled.

| Input | Figure | tt | ss | ff |
|---|---|---|---|---|
| 0.9 V common mode, 0.3 V peak | Supply current | 0.91 mA | 0.81 mA | 0.93 mA |
| | Swing per side | 0.41 V | 0.39 V | 0.39 V |
| | Tail drain, average | 0.24 V | 0.22 V | 0.29 V |
| | Input capacitance, I copy | 23.62 fF | 23.87 fF | 23.22 fF |
| | Spread over the three loads | 0.026 fF | 0.016 fF | 0.037 fF |
| 1.1 V common mode, 0.7 V peak | Supply current | 1.05 mA | 1.06 mA | 1.02 mA |
| | Swing per side | 0.47 V | 0.45 V | 0.47 V |
| | Input capacitance, I copy | 20.68 fF | 22.09 fF | 19.75 fF |
| | Spread over the three loads | 0.032 fF | 0.027 fF | 0.036 fF |

The duty cycle stays at 50.00 % in all of these. As in clk_buffer, the low end of the common-mode range at ss costs about 19 % of the tail current, so the tank common mode should sit near 1.0 V.
