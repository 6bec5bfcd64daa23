# clk_buffer and div_input: tails left saturation at slow and cold

Both blocks had their tail gates on `vbn`, which the bias block sets with 20 µA in a 1 µm, l = 0.5 µm nfet_01v8. At that density the tail needs about 0.28 V of drain at ss and −40 °C. The tank common mode is lowest there, and under an lvt pair at 0.75 V of gate-source voltage the tails kept only about 0.18 V, so the tail current followed `vcm` and the threshold rather than `vbn`.

A DC sweep of the kit model at ss and −40 °C shows the cause. With the gate set by the 20 µA/µm diode, the current at 0.18 V of drain is 0.90 of its value at 0.28 V. With the gate set at 5 µA/µm it is 0.96, and the knee moves from about 0.28 V down to about 0.15 V. The gate of a device that shares `vbn` has the unit device's overdrive whatever its width or length, so the density can only change through a local reference.

## Fix

Each block now copies the unit current with its own 1 µm nfet on `vbn`, turns it around in a pair of w = 4, l = 1 pfets (as in the bias block) and feeds an nfet diode at a quarter of the unit's density. The tail runs at the same density from that diode, 1.5 mA in clk_buffer and 1.0 mA in div_input. The two clk_buffer pairs share one tail behind their select switches, which halves the tail area and keeps both swap states alike. Each block draws 40 µA more for its reference.

div_input needed more. Its cascodes hold the pair drains near vdd − 0.8 V, where the lvt pair needs more gate-source voltage than the buffer pair with its drains near vdd − 0.2 V. With the local reference alone its tail still dipped to 0.12 V at the crossings in a scratch deck (ss, −40 °C, 1.71 V, sine inputs at 0.87 V common mode and 0.41 V peak). The pair went from 16 µm to 24 µm, which gave 0.145 V in the same deck. It adds about 8 fF to each tank node, equal on all four.

## Output resistance at slow_cold

With the fix above and l = 0.5 µm tails, the `qvco` bench at slow_cold (ss, 1.71 V, −40 °C, high R and C) still left the tail drains near 0.21 V at the tank crossings with `vcm` at 0.87 V. The kit's Vdsat there is only 0.096 V, so by that measure the tails were saturated with 0.12 V to spare. The current told a different story. We held the tail's gate at the voltage that the bench gave it (0.792 V) and swept its drain in a DC scratch deck at the same corner. At the 0.218 V that the tail sees at the crossings the current was 7.1 % below its value at 0.5 V, and 5.3 % below its value at 0.4 V. An l = 0.5 µm device in moderate inversion has a soft knee and a low output resistance (gds 0.61 mS at 0.218 V against 0.25 mS at 0.5 V), and that is where the current went.

We lengthened the tail and its diode to l = 1 µm at the same current density (w/l) as before: the diode is 8/1 and the tails 576/1 in clk_buffer and 400/1 in div_input. The mirror ratios stay at 72 and 50. The same DC check with the new device at its bench gate voltage (0.761 V) and drain (0.222 V) gives 4.1 % below its current at 0.5 V and 3.0 % below 0.4 V. For the receiver tails the figures went from 7.3 % and 5.5 % to 3.6 % and 2.5 %. The longer tail also follows its reference more closely, because the l = 0.5 µm tail had picked up about 7 % of extra current through drain-induced barrier lowering against its diode.

The figures below come from scratch copies of the `qvco` bench deck (schematic, no mismatch) that save each tail's operating point. "At the crossings" means averaged over the zero crossings of the tank that feeds the block, as in the bench's own `buffer_tail_drain_v`. The reference current is the current of the block's diode.

| Corner | Tail | Drain at the crossings, lowest | Vdsat | Current at the crossings, mean | Reference | Mean over reference |
|---|---|---|---|---|---|---|
| slow_cold | buffer, l = 0.5 µm | 0.218 V, 0.185 V | 0.096 V | 1.195 mA, 1.326 mA | 16.9 µA | 78.3 |
| slow_cold | buffer, l = 1 µm | 0.222 V, 0.193 V | 0.107 V | 1.323 mA, 1.415 mA | not saved | |
| slow_cold | receiver, l = 0.5 µm | 0.212 V, 0.183 V | 0.093 V | 0.773 mA, 0.902 mA | 16.5 µA | 54.7 |
| slow_cold | receiver, l = 1 µm | 0.243 V, 0.211 V | 0.104 V | 0.860 mA, 0.934 mA | not saved | |
| tt | buffer, l = 0.5 µm | 0.380 V, 0.347 V | 0.125 V | 1.367 mA, 1.491 mA | 19.7 µA | 75.8 |
| tt | buffer, l = 1 µm | 0.399 V, 0.370 V | 0.134 V | 1.409 mA, 1.475 mA | 20.9 µA | 70.6 |
| slow | buffer, l = 0.5 µm | 0.260 V, 0.236 V | 0.157 V | 1.122 mA, 1.175 mA | 16.5 µA | 71.4 |
| slow | buffer, l = 1 µm | 0.255 V, 0.237 V | 0.164 V | 1.218 mA, 1.257 mA | 18.0 µA | 69.6 |

The reference current is set by `vbn`, so it falls by about 14 % from tt to slow_cold along with the bias block's own current. Scaled by its reference, the l = 0.5 µm buffer tail carried 3 % more at slow_cold than at tt, so the loss at the crossings did not show against tt. It shows only against the same gate at a higher drain, which is the comparison that isolates the headroom.

The longer tail costs gate area, and so the time that the 20 µA reference takes to charge the tail gate after the bias is enabled. In a scratch transient of the bias block with one clk_buffer and one div_input at slow_cold, the tail gate reached 99 % of its final value 169 ns after `en` rose, against 99 ns before (vbn itself takes 85 ns). At tt it was 145 ns against 73 ns. That stays well inside the controller's wait after enable.

The band and the tank load hardly move, because the tail sits behind the pair. In the paired scratch samples at slow the frequency moved by under 0.01 %.

## Result

The figures below come from the `qvco` bench (schematic, no mismatch) with the l = 1 µm tails, which holds the real tanks, the bias block and every load. The drain is the tail drain voltage averaged over the zero crossings of the tank that feeds each block, lowest of the four buffers and of the two receivers. The swing is the lowest peak-to-peak swing of the eight buffer outputs.

| Corner | vcm | Buffer tail drain | Receiver tail drain | Buffer swing per side | Duty |
|---|---|---|---|---|---|
| tt (tt, 1.8 V, 27 °C) | 0.985 V | 0.398 V | 0.414 V | 0.534 V | 49.98 to 50.02 % |
| slow (ss, 1.71 V, 125 °C) | 0.939 V | 0.275 V | 0.310 V | 0.436 V | 49.98 to 50.02 % |
| fast (ff, 1.89 V, −40 °C) | 1.037 V | 0.516 V | 0.513 V | 0.608 V | 49.99 to 50.01 % |
| slow_cold (ss, 1.71 V, −40 °C, high passives) | 0.867 V | 0.222 V | 0.242 V | 0.545 V | 49.97 to 50.03 % |
| fast_hot (ff, 1.71 V, 125 °C, low passives) | 0.959 V | 0.399 V | 0.417 V | 0.472 V | 49.99 to 50.01 % |

The corners ran with `signoff sim signoff/vigiq.toml qvco --corner tt,slow,fast --samples 0 -j 2` and the crossings with `signoff sim signoff/crossings.toml qvco --corner slow_cold,fast_hot --samples 0 -j 2`. With the l = 0.5 µm tails the same runs had given 0.204 V and 0.199 V of tail drain and 0.497 V of swing at slow_cold (with `vcm` at 0.855 V and the earlier bias block). At slow_cold the tails now keep 0.115 V of drain above the kit's Vdsat at the crossings, and their current there is within 4.1 % of its value at 0.5 V of drain. The mismatch runs are in the note on the qvco bench.
