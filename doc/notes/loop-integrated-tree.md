# Loop bench on the integrated tree

These runs were made on copies of the working tree taken at 04:15 on 21 December, once the bias and varactor
ladder, the pump, filter and taps (R1 12 kOhm, C1 120 pF, R3 130 ohm, 240 uA middle current, taps at 4/12, 1/2
and 8/12 of vdd) and the controller's rules (1024-cycle band counts, `TRIM_TARGET` 188) were in. Each is
`signoff sim signoff/vigiq.toml loop --corner X` (schematic, three runs at a time). The fast corner ran on a
copy taken at 04:39 with the bench's later run order, which changes no figure.

| Figure | tt | slow | fast |
|---|---|---|---|
| band code, residual (1024 cycles) | 5, +4 | 7, -5 | 5, 0 |
| trim code, calibration delta | 14, 197 | 12, 214 | 14, 220 |
| chord over slope | 0.979 | 1.017 | 1.044 |
| Kvco at lock (MHz/V) | 164.9 | 182.9 | 159.8 |
| vctrl preset (V) | 0.821 | 0.966 | 0.956 |
| lock_error_ps (settling run) | 0.27 | 0.12 | 2.21 |
| static offset (ps, settling run) | -13.7 | -1.4 | -3.4 |
| count_errors, wrong_corrections (cycles) | 0, 0 | 0, 0 | 0, 0 |
| power_mw (cycles) | 24.15 | 19.45 | 30.42 |
| pump window margin (mV) | 392 | 371 | 516 |
| step_error_settling_pct | 4.71 | 5.64 | 8.52 |
| step_error_cycles_pct (with drift) | 3.22 | 2.81 | 1.86 |
| the same without the drift | 19.50 | 26.22 | 20.78 |
| step_error_pct | 4.71 | 5.64 | 8.52 |
| free drift at the last cycle (ps) | -37.7 | -61.1 | -46.9 |
| varactor pole, zero (MHz) | 1.15, 1.26 | 1.12, 1.21 | 1.50, 1.65 |
| CPU (s) | 1832 | 1771 | 1766 |
| wall (s) | 1475 | 1444 | 918 |

The machine ran other work beside these runs (load 12 to 16 on eight cores), so each ngspice run got about
60 % of a core and both CPU and wall times are longer than on an idle machine.

Without the free run's drift the cycles would have missed the model by 19.5, 26.2 and 20.8 % at tt, slow and
fast, and `model_agreement` would have failed at slow and fast. The settling run now sets `step_error_pct` at
every corner. The fast run had the machine to itself for most of its cycles, so its 918 s is the nearest we
have to an unloaded wall time.
