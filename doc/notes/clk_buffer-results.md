# clk_buffer: simulated figures

clk_buffer is a resistor-loaded lvt pair with a second, crossed pair for the polarity select. Both pairs share one 1.5 mA tail, and `swap` picks the live pair with a switch in each pair's source. The tail runs from a local reference at 5 µA/µm (note on the tail headroom), which copies the unit current from `vbn`.

| Port | Use |
|---|---|
| inp, inn | tank nodes |
| outp, outn | clock outputs, 100 fF a side |
| swap | high to invert the output (Q buffers only, I buffers tied low) |
| vbn | shared bias from the bias block |

## In the oscillator

These come from the `qvco` bench (schematic), which holds the real tanks, the four buffers into cap_mim_m3_1 loads and both receivers. The nominal runs used `--samples 0`, the mismatch runs the rows' samples.

| Corner | Swing per side | Tail drain at the crossings | Duty, nominal | Duty over the samples run |
|---|---|---|---|---|
| tt | 0.528 V | 0.368 V | 49.99 to 50.01 % | 49.65 to 50.43 % (7 samples) |
| slow | 0.418 V | 0.255 V | 49.99 to 50.01 % | 49.14 to 50.86 % (20 samples) |
| fast | 0.605 V | 0.478 V | 50.00 % | 49.74 to 50.21 % (4 samples, earlier core) |
| slow_cold | 0.497 V | 0.204 V | 49.98 to 50.02 % | not run |
| fast_hot | 0.451 V | 0.395 V | 50.00 % | not run |

## Block bench

`benches/blocks/clk_buffer_tran.spice` drives one buffer from a 4.0 GHz sine through 100 Ω a side, with `vbn` from 20 µA into the unit diode, at tt, 1.8 V and 27 °C. `clk_buffer_swap_step.spice` raises `swap` at 10 ns in the same set-up, and was not rerun after the tail change.

| Input | Supply current | Swing per side | Tail drain, lowest | Duty | Delay | Input capacitance per node |
|---|---|---|---|---|---|---|
| 1.0 V common mode, 0.5 V peak | 1.52 mA | 0.554 V | 0.354 V | 50.00 % | 24.8 ps | 45.8 fF |
| same, `swap` high | 1.52 mA | 0.554 V | 0.354 V | 50.00 % | 24.8 ps | 45.8 fF |
| 0.9 V, 0.3 V peak | 1.43 mA | 0.458 V | 0.215 V | 50.00 % | 25.4 ps | 47.9 fF |
| 1.1 V, 0.7 V peak | 1.60 mA | 0.623 V | 0.506 V | 50.00 % | 25.4 ps | 43.9 fF |
| 0.9 V, 0.7 V peak, `swap` high | 1.58 mA | 0.630 V | 0.348 V | 50.00 % | 26.0 ps | 44.3 fF |

The supply current includes the 40 µA of the local reference. The other corners were not run on this bench after the tail change, since the `qvco` bench covers them with the real tank.

The swap state shows as the sign of the mean of (outp − outn)(inp − inn), positive with `swap` low. `benches/blocks/clk_buffer_mismatch.spice` (30 samples of the kit's `tt_mm`) was not rerun after the tail change.

## Offset and I/Q error

The buffers set most of the I/Q error under mismatch (note on the buffer offset). At ss and 125 °C the buffer has an input-referred offset of 4.2 mV rms, from 150 DC samples of the kit's `ss_mm` at 0.95 V input common mode, and a crossing delay that varies by 0.35 ps rms over 40 transient samples with a 0.34 V peak sine input.
