# clk_buffer: select gate lifted over vdd by the tail ripple

The stress bench (`signoff sim signoff/vigiq.toml stress --corner fast`, extracted core) listed the live select switch `xsel_a` and both devices of its driver in all four buffers at up to 2.034 V, in the band15_high case at the start-up overshoot. Gate to bulk on the switch, and across the driver's drains, the figure is the select node `sel_a` itself.

## Cause

With `swap` low `sel_a` should sit at vdd, held by the driver's 2 µm pfet. The switch below it is wide (84 µm) and fully on, so most of its gate capacitance, some 0.14 pF, goes to its source and drain, which are the tail node. The tail ripples at twice the clock frequency, and at 8 GHz that gate capacitance is about 140 Ω, well under the pfet's on-resistance. The gate therefore followed nearly all of the tail's ripple.

A rerun of the band15_high deck at fast with its rawfile kept showed the tail at 0.38 to 0.50 V once the swing had settled, and `sel_a` at 1.825 to 1.940 V about its mean of vdd. During the start-up overshoot it reached 2.033 V at 13.1 ns. The off switch's gate `sel_b` moved only ±20 mV, since an off device couples through its overlap alone. The same coupling lifted `sel_a` to 1.950 V in `bias_rise`, when the tail rises by 0.4 V in about 2 ns as the tank common mode comes up.

## Fix

Each select gate now has a 20 by 20 µm MIM capacitor to vss, about 0.8 pF, which divides the coupled ripple down to about a sixth. A stiffer driver alone could not do it, since its pfet would need an on-resistance well under 140 Ω, some tens of µm of width. Both gates carry the same capacitor, so the two `swap` states stay alike (note on the select symmetry). A `swap` edge now takes longer to cross the gates, which matters nowhere, since `swap` changes once after the rotation reads and the loop then takes microseconds to lock.

## Result

Reruns of the stress decks at fast with the new netlist and the rawfile kept:

| Case | `sel_a` before | 0.5 pF (16 by 16 µm) | 0.8 pF (20 by 20 µm) |
|---|---|---|---|
| band15_high, peak | 2.033 V | 1.925 V | 1.916 V |
| band15_high, settled swing | 1.825 to 1.940 V | 1.877 to 1.901 V | 1.877 to 1.900 V |
| bias_rise, peak | 1.950 V | not run | 1.921 V |

The settled ripple stopped shrinking past 0.5 pF, so we took 0.8 pF for the start-up peak. Over the six cases of those reruns the buffer's worst device is now an input pair device at 1.926 V from drain to bulk, its output 36 mV over vdd at the start-up overshoot in band15_high. `signoff sim signoff/vigiq.toml stress --corner fast` of this tree lists no buffer device over the rating, nor does the same command at tt, where none was over before either. In the same run, against the run before the three changes of this tree (the detector's tail parks and the divider's `outb` load are the others), the core's bank devices in band15_high peak 2 mV lower to 4 mV higher, its `ext` stack devices 2 mV lower to 15 mV higher (`xmp_ext_in`, 1.958 to 1.973 V), and `ext_source_gate_v` went from 1.934 to 1.939 V. A rerun of the band15_high deck with the buffer change alone moved the core's worst device from 2.165 to 2.167 V and `x185`, one of the `xmp_ext_in` devices, from 1.968 to 1.963 V, so the start-up peak shifts by a few mV either way with any change to the tanks' loads.

`benches/blocks/clk_buffer_tran.spice` at tt, before and after:

| Figure | Before, `swap` low | Before, `swap` high | After, `swap` low | After, `swap` high |
|---|---|---|---|---|
| Delay | 30.425 ps | 30.430 ps | 31.015 ps | 31.020 ps |
| Swing per side | 0.560 V | 0.560 V | 0.567 V | 0.568 V |
| Input capacitance per node | 126.66 fF | 126.65 fF | 126.85 fF | 126.85 fF |
| Duty | 50.00 % | 50.00 % | 50.00 % | 50.00 % |

`benches/blocks/clk_buffer_swap_step.spice` at tt still turns the polarity over. Its correlation went from +0.182 to -0.174 across the `swap` edge with the old netlist and to -0.175 with the new one, and `vbn` moved by under 2 mV in both. In a scratch copy with the select nodes measured, `sel_a` fell through vdd/2 1.84 ns after `swap` and `sel_b` rose through it after 2.53 ns, against 0.23 and 0.30 ns before.

The steadier gate makes the switch drop less at the ripple's peaks, so the swing rises slightly and the delay grows by 0.59 ps in both states and in every buffer alike. The input pair and loads are unchanged, so the I/Q budget was not rerun.

`signoff sim signoff/vigiq.toml qvco --corner fast --samples 0` (extracted core) before and after:

| Figure | Before | After |
|---|---|---|
| `iq_error_deg` | 0.0464 | 0.0485 |
| Lag errors clk0, clk90, clk180, clk270 | -0.0464, 0.0339, -0.0156, 0.0322° | -0.0485, 0.0390, -0.0152, 0.0306° |
| Duty, lowest and highest | 49.995, 50.005 % | 49.994, 50.007 % |
| Buffer tail drain at the crossings | 0.390 V | 0.405 V |
| Lowest buffer swing | 0.656 V | 0.671 V |

The mismatch rows (`iq_error`, `duty_low`, `duty_high` with 20 samples) were not rerun.
