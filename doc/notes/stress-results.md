# Device rating bench: results

The `stress` bench (`vigiq/stress.py`, run by signoff as `python3 -m vigiq.stress`) finds the largest voltage across any two terminals of any 1.8 V transistor of the oscillator section, and prints it as `stress.max_v` for the project's row `device_rating` (at most 1.95 V). No sign-off check covers device ratings, so this row stands in for one.

## Circuit and cases

The circuit is the start-up bench's: the bias, the QVCO with both coils and the extracted core, the four clock buffers into 100 fF a side, both `div_input` copies, `rotation_detect` and the first `div2_cml` stage, with every control driven through 1 kΩ and vctrl through 10 kΩ. The bench flattens that netlist from the corner's cells, finds every `*_01v8*` nfet and pfet with its four terminal nets, and saves exactly those nodes. An extracted core numbers its devices, so each one is named by the schematic device with the same model and nets.

| Case | Start | Events | Run |
|---|---|---|---|
| bias_rise | operating point, all off | en_bias rises at 1 ns, core and detector off, code 8 | 4 us |
| bias_fall | operating point, bias on | en_bias falls at 1 ns, core and detector off, code 8 | 4 us |
| start | operating point, bias on, en low | code 8, vctrl on the middle tap, en rises at 1 ns, the start-up bench's kick at 1.2 ns, en falls at 57 ns | 71 ns |
| band0_low, band0_high, band15_low, band15_high | operating point, bias on, en low | en rises at 1 ns, the tuning bench's kick near the final swing at 1.2 ns, en falls at 57 ns | 71 ns |
| fall_together | operating point, bias on, en low | as band cases, at code 8 on the middle tap, with en and en_bias falling together at 57 ns, as the controller drops them on one clock edge | 71 ns |

In every oscillator case the divider's first stage leaves reset at 21 ns, once the tank has grown, so that its converters switch at full swing while the steady swing lasts, as in the running loop. The band cases hold vctrl at the monitor's low and high thresholds (8/36 and 28/36 of vdd, read from the monitor's ladder). They start from the tuning bench's larger kick, because from the start-up kick code 15 grows by only about 2 % a ns at slow and never reaches its swing within the run. The start case keeps the start-up kick at the controller's enable code, so the start-up overshoot is seen as the product makes it. The bias edges run 4 us with steps of up to 1 ns, since vcm now ramps over about 0.5 us and drains over several us. For each device the bench takes the largest of the six terminal-pair voltages over the run, and for the core's pmos `ext` stack devices the largest source-gate voltage, the source being the higher diffusion.

The bench fails when a case's worst device peaks in the last 15 % of its run, or when the swing still moves by more than 2 % over the last 4 ns. A case whose swing still moves runs once more with en falling at 113 ns instead of 57 ns, and the late span of that run stays the plain run's 10.65 ns. A band case whose tank has no swing when en falls is printed as a code that does not oscillate there. Its run still covers its enable edges, and the weak start is the open item on the lowest bands.

## Figures

From the CI-like run of commit d6451f9 (`signoff/vigiq.toml` at tt, slow and fast, `signoff/crossings.toml` at the four crossings, extracted core). Before the fixes listed in the design review (bank nodes, vbgp's park, the vcm ramp, the always-biased ladder, the detector's tails, the select gates, div2_cml's `outb` and slicer outputs, and the coils' centre-tap damping), the bench gave 2.654 V at tt and 2.825 V at fast, with 154 and 178 devices over the rating.

| Corner | max_v | Worst device, case | ext_source_gate_v | CPU |
|---|---|---|---|---|
| tt | 1.848 V | bank switch `xmsw_q3a`, gate to bulk, fall_together | 1.694 V | 331 s |
| slow | 1.755 V | bank pull-up `xmup_sa_i1`, gate to source, band15_high | 1.424 V | 262 s |
| fast | 1.939 V | bias `xma_inn`, gate to bulk, bias_fall | 1.899 V | 302 s |
| slow_cold | 1.799 V | `xmp_ext_qp`, gate to bulk, band0_high | 1.774 V | 323 s |
| fast_hot | 1.874 V | `xbias.xmgn_src`, drain to source, bias_rise | 1.364 V | 310 s |
| slow_low_passives | 1.755 V | bank switch `xmsw_q3a`, gate to bulk, fall_together | 1.438 V | 303 s |
| fast_high_passives | 1.945 V | bank switch `xmsw_q3a`, gate to bulk, band15_low (longer run) | 1.899 V | 405 s |

At fast_high_passives band15_low's swing still moved 2.7 % when en fell at 57 ns, so it ran again with en falling at 113 ns, where its swing settled at 0.84 V peak to peak and the bank switches saw 1.945 V at the fall of en. At slow, code 15 at the low threshold does not hold an oscillation even from the tuning kick (1 mV peak to peak when en falls), which is the open item on the lowest bands.

## Margins

Every corner and crossing is now under the rating, but fast and fast_high_passives keep only 5 to 11 mV. The divider's slicer and converter reach 1.936 V at fast when the divider leaves reset, and the bank switches 1.939 to 1.945 V when en falls at the fast corners. The tanks' common-mode ring that took the switched-in bank nodes under vss is damped by the centre-tap resistors (tank common-mode note).
