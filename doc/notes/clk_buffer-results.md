# clk_buffer: simulated figures

These figures come from `benches/blocks/clk_buffer_tran.spice`, `clk_buffer_swap_step.spice` and `clk_buffer_mismatch.spice`, run with `ngspice -b` at tt (1.8 V, 27 °C), ss (1.71 V, 125 °C) and ff (1.89 V, −40 °C). The corner runs used copies of the decks with the corner's `.lib` section, supply and `.temp` changed. Each output carries a 100 fF MIM, the inputs come from a 4.0 GHz sine through 100 Ω a side, and `vbn` comes from 20 µA into the unit diode.

Nominal input is 1.0 V common mode and 0.5 V peak a side, with `swap` low.

| Figure | tt | ss | ff |
|---|---|---|---|
| Supply current | 1.49 mA | 1.47 mA | 1.44 mA |
| Output swing, peak-to-peak per side | 0.50 V | 0.50 V | 0.47 V |
| Output common mode | 1.575 V (vdd − 0.22) | 1.477 V (vdd − 0.23) | 1.676 V (vdd − 0.21) |
| Duty cycle at the outp/outn crossing | 50.00 % | 50.00 % | 50.00 % |
| Delay, input crossing to output crossing | 21.3 ps | 24.7 ps | 19.1 ps |
| Input capacitance per node at 4 GHz | 45.8 fF | 46.7 fF | 45.2 fF |
| Same with `swap` high | 45.8 fF | 46.7 fF | 45.2 fF |
| Delay with `swap` high | 21.3 ps | 24.7 ps | 19.1 ps |

Over the input range the figures spread over the three corners as below.

| Input | Current | Swing | Duty | Input capacitance |
|---|---|---|---|---|
| 0.9 V common mode, 0.3 V peak | 1.22 to 1.38 mA | 0.38 to 0.42 V | 50.00 % | 48.1 to 49.1 fF |
| 1.1 V common mode, 0.7 V peak | 1.49 to 1.57 mA | 0.52 to 0.56 V | 50.00 % | 43.2 to 44.5 fF |
| 0.9 V common mode, 0.7 V peak, `swap` high | 1.46 to 1.51 mA | 0.52 to 0.56 V | 50.00 % | 43.6 to 44.8 fF |

The 0.9 V, 0.3 V case at ss is the weak spot. The tail drain averages 0.23 V there and the current falls by 18 %, so the tank common mode should stay near 1.0 V.

The swap function shows as the sign of the mean of (outp − outn)(inp − inn), positive with `swap` low and negative with it high, at every corner and input case. A swap step in `clk_buffer_swap_step.spice` flips that sign, pulls `vbn` down by 25 mV at most (tt), and leaves it within 2 mV of its old value 26 ns later.

Under device mismatch (kit `tt_mm`, `ss_mm`, `ff_mm`, 30 samples each, seed 11) the duty cycle stays between 49.59 and 50.32 %.

| Corner | Mean | Sigma | Range |
|---|---|---|---|
| tt | 49.94 % | 0.14 % | 49.72 to 50.31 % |
| ss | 49.98 % | 0.16 % | 49.61 to 50.29 % |
| ff | 50.00 % | 0.17 % | 49.59 to 50.31 % |
