# clk_buffer and rotation_detect: switched tail gates pulled vbn down

The first clk_buffer selected its live pair by switching the tail gates, with a transmission gate from `vbn` to the live tail and a pull-down on the idle one. A swap step at 2 ns in a scratch copy of `benches/blocks/clk_buffer_tran.spice` pulled `vbn` from 0.93 V down to 0.06 V, and the bench bias (20 µA into the unit diode) took 13 ns to bring it back. The first rotation_detect switched its tail gates with `en` in the same way, and in `benches/blocks/rotation_detect_enable.spice` its tails took more than 10 ns to reach their current after `en` rose, and `q_leads` fell back to low with Q leading while they were starved.

Both had the same cause. The idle tail gate sat at vss, so connecting it shared its charge (about 0.3 pF for the 64 µm clk_buffer tail) with `vbn`. Every CML block shares `vbn`, so a swap or an enable would have starved the other blocks' tails as well.

We now keep every tail gate on `vbn` and open the tail drain instead. clk_buffer has a 64 µm lvt switch in each tail drain, which costs about 25 mV of tail headroom at ss and 125 °C. rotation_detect has a small nfet in each tail drain, since its stacked latches have headroom to spare. In `benches/blocks/clk_buffer_swap_step.spice` the swap step now moves `vbn` by 25 mV at most, and 26 ns later it is back within 2 mV. In `benches/blocks/rotation_detect_enable.spice` the enable moves it by about 25 mV, and `q_leads` is valid 0.1 ns after `en` rises.
