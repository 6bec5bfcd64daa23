# clk_buffer: simulated figures

clk_buffer is a resistor-loaded lvt pair with a second, crossed pair for the polarity select. Both pairs share one 1.5 mA tail, and `swap` picks the live pair with a switch in each pair's source. The tail (576/1) runs from a local reference diode (8/1) at a quarter of the unit's density, which copies the unit current from `vbn` (note on the tail headroom).

| Port | Use |
|---|---|
| inp, inn | tank nodes |
| outp, outn | clock outputs, 100 fF a side |
| swap | high to invert the output (Q buffers only, I buffers tied low) |
| vbn | shared bias from the bias block |

## In the oscillator

These come from the `qvco` bench (schematic), which holds the real tanks, the four buffers into cap_mim_m3_1 loads and both receivers. The nominal runs used `--samples 0`, the mismatch runs the number of samples given.

| Corner | Swing per side | Tail drain at the crossings | Duty, nominal | Duty over the samples run |
|---|---|---|---|---|
| tt | 0.534 V | 0.398 V | 49.98 to 50.02 % | 49.45 to 50.43 % (20 samples) |
| slow | 0.436 V | 0.275 V | 49.98 to 50.02 % | 49.51 to 50.67 % (5 samples) |
| fast | 0.608 V | 0.516 V | 49.99 to 50.01 % | 49.76 to 50.31 % (5 samples) |
| slow_cold | 0.545 V | 0.222 V | 49.97 to 50.03 % | not run |
| fast_hot | 0.472 V | 0.399 V | 49.99 to 50.01 % | not run |
| slow_low_passives | 0.48 to 0.53 V over the samples | 0.20 to 0.23 V over the samples | not run | 49.65 to 50.47 % (5 samples) |
| fast_high_passives | 0.48 to 0.55 V over the samples | 0.51 to 0.56 V over the samples | not run | 49.67 to 50.42 % (5 samples) |

## Block bench

`benches/blocks/clk_buffer_tran.spice` drives one buffer from a 4.0 GHz sine through 100 Ω a side, with `vbn` from 20 µA into the unit diode, at tt, 1.8 V and 27 °C. `clk_buffer_swap_step.spice` raises `swap` at 10 ns in the same set-up, and was not rerun after the tail change.

| Input | Supply current | Swing per side | Tail drain, lowest | Duty | Delay | Input capacitance per node |
|---|---|---|---|---|---|---|
| 1.0 V common mode, 0.5 V peak | 1.52 mA | 0.554 V | 0.354 V | 50.00 % | 24.8 ps | 45.8 fF |
| same, `swap` high | 1.52 mA | 0.554 V | 0.354 V | 50.00 % | 24.8 ps | 45.8 fF |
| 0.9 V, 0.3 V peak | 1.43 mA | 0.458 V | 0.215 V | 50.00 % | 25.4 ps | 47.9 fF |
| 1.1 V, 0.7 V peak | 1.60 mA | 0.623 V | 0.506 V | 50.00 % | 25.4 ps | 43.9 fF |
| 0.9 V, 0.7 V peak, `swap` high | 1.58 mA | 0.630 V | 0.348 V | 50.00 % | 26.0 ps | 44.3 fF |

The rows above are from the l = 0.5 µm tail and were not rerun after the tail went to l = 1 µm. The supply current includes the 40 µA of the local reference. The other corners were not run on this bench, since the `qvco` bench covers them with the real tank.

The swap state shows as the sign of the mean of (outp − outn)(inp − inn), positive with `swap` low. `benches/blocks/clk_buffer_mismatch.spice` (30 samples of the kit's `tt_mm`) was not rerun after the tail change.

## Offset and I/Q error

The buffers set most of the I/Q error under mismatch (note on the buffer offset). At ss and 125 °C the buffer has an input-referred offset of 4.2 mV rms, from 150 DC samples of the kit's `ss_mm` at 0.95 V input common mode, and a crossing delay that varies by 0.35 ps rms over 40 transient samples with a 0.34 V peak sine input.
