# clk_buffer and div_input: tails left saturation at slow and cold

Both blocks had their tail gates on `vbn`, which the bias block sets with 20 µA in a 1 µm, l = 0.5 µm nfet_01v8. At that density the tail needs about 0.28 V of drain at ss and −40 °C. The tank common mode is lowest there, and under an lvt pair at 0.75 V of gate-source voltage the tails kept only about 0.18 V, so the tail current followed `vcm` and the threshold rather than `vbn`.

A DC sweep of the kit model at ss and −40 °C shows the cause. With the gate set by the 20 µA/µm diode, the current at 0.18 V of drain is 0.90 of its value at 0.28 V. With the gate set at 5 µA/µm it is 0.96, and the knee moves from about 0.28 V down to about 0.15 V. The gate of a device that shares `vbn` has the unit device's overdrive whatever its width or length, so the density can only change through a local reference.

## Fix

Each block now copies the unit current with its own 1 µm nfet on `vbn`, turns it around in a pair of w = 4, l = 1 pfets (as in the bias block) and feeds a 4 µm, l = 0.5 nfet diode at 5 µA/µm. The tail runs at the same density from that diode, 288 µm in clk_buffer (1.5 mA) and 200 µm in div_input (1.0 mA). The two clk_buffer pairs now share one tail behind their select switches, which halves the tail area and keeps both swap states alike. Each block draws 40 µA more for its reference.

div_input needed more. Its cascodes hold the pair drains near vdd − 0.8 V, where the lvt pair needs more gate-source voltage than the buffer pair with its drains near vdd − 0.2 V. With the local reference alone its tail still dipped to 0.12 V at the crossings in a scratch deck (ss, −40 °C, 1.71 V, sine inputs at 0.87 V common mode and 0.41 V peak). The pair went from 16 µm to 24 µm, which gave 0.145 V in the same deck. It adds about 8 fF to each tank node, equal on all four.

## Result

The figures below come from the `qvco` bench (schematic, no mismatch), which holds the real tanks, the bias block and every load. The drain is the tail drain voltage averaged over the zero crossings of the tank that feeds each block, lowest of the four buffers and of the two receivers. The swing is the lowest peak-to-peak swing of the eight buffer outputs.

| Corner | vcm | Buffer tail drain | Receiver tail drain | Buffer swing per side |
|---|---|---|---|---|
| tt (tt, 1.8 V, 27 °C) | 0.975 V | 0.368 V | 0.363 V | 0.528 V |
| slow (ss, 1.71 V, 125 °C) | 0.911 V | 0.255 V | 0.273 V | 0.418 V |
| fast (ff, 1.89 V, −40 °C) | 1.038 V | 0.478 V | 0.453 V | 0.605 V |
| slow_cold (ss, 1.71 V, −40 °C, high passives) | 0.855 V | 0.204 V | 0.199 V | 0.497 V |
| fast_hot (ff, 1.71 V, 125 °C, low passives) | 0.967 V | 0.395 V | 0.400 V | 0.451 V |

The corners ran with `signoff sim signoff/vigiq.toml qvco --corner tt,slow,fast --samples 0` and the crossings with `signoff sim signoff/crossings.toml qvco --corner slow_cold,fast_hot --samples 0`. The slow_low_passives and fast_high_passives crossings were not run.

Note that `vcm` at slow_cold now reads 0.86 V, well below the 0.98 V that first showed the problem, so the tails keep only about 50 mV above the 0.15 V knee there. An earlier run, with an earlier bias block and core, read 0.87 V and gave 0.210 V for the buffers and 0.164 V for the receivers before the receiver pair was widened, and 0.215 V and 0.209 V after. A higher `vcm` at cold would buy the margin back directly.
