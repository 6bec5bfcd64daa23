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

The band cases hold vctrl at the monitor's low and high thresholds (8/36 and 28/36 of vdd, read from the monitor's ladder). They start from the tuning bench's larger kick, because from the start-up kick code 15 grows by only about 2 % a ns at slow and never reaches its swing within the run. The start case keeps the start-up kick at the controller's enable code, so the start-up overshoot is seen as the product makes it. The bias edges run 4 us with steps of up to 1 ns, since vcm now ramps over about 0.5 us and drains over several us. For each device the bench takes the largest of the six terminal-pair voltages over the run, and for the core's pmos `ext` stack devices the largest source-gate voltage, the source being the higher diffusion.

The bench fails when a case's worst device peaks in the last 15 % of its run, or when the swing still moves by more than 2 % over the last 4 ns. A band case whose tank has no swing when en falls is printed as a code that does not oscillate there. Its run still covers its enable edges, and the weak start is the open item on the lowest bands.

## Figures

From `signoff sim signoff/vigiq.toml stress --corner NAME` of this tree (extracted core), one ngspice run at a time, since signoff gives a command bench one core.

| Corner | max_v | Worst device | ext_source_gate_v | Devices over 1.95 V | CPU |
|---|---|---|---|---|---|
| tt | 2.654 V | `xbias.xmgp_snka`, drain to bulk, bias_rise at 70.7 ns | 1.694 V | 154 | 175 s |
| slow | no figure | the bench failed, code 15 did not start | | 154 | 158 s |
| fast | 2.825 V | `xbias.xmgp_snka`, drain to bulk, bias_rise at 56.0 ns | 1.934 V | 178 | 186 s |

With the core's schematic in place of its extraction (`--corner tt --schematic`) the bench gave 2.659 V, 1.739 V on the `ext` devices and 162 devices over the rating, in 174 s of CPU.

At slow the five other cases gave 2.485 V at most (the lower varactors in bias_rise) and 1.425 V on the `ext` devices. The cases at code 15 did not start from the kick (note on the low band at slow).

## Over the rating

| Group | Case | tt | fast | Note |
|---|---|---|---|---|
| varactors, vbgp sink, banks 0 to 2, ladder switch | bias_rise | up to 2.654 V | up to 2.825 V | nets held high while disabled |
| bank 3 switches and pull-ups (banks 0 to 2 reach more in bias_rise) | band0_high, band0_low | 2.10 to 2.12 V | 2.25 to 2.26 V | design review, finding 52 |
| clock buffers' select gates `xsel_a` and their drivers | band15_high, start-up overshoot at 13 ns | under 1.95 V | 2.03 V | not analysed |
| `ext` stack devices, all four | band15_high, start-up overshoot | under 1.95 V | 1.955 to 1.968 V | not analysed |
| `xbias.xmc_src`, `xmo_n`, `xmc_sw`, `xmgp_src` | bias_rise | under 1.95 V | 1.98 to 2.01 V | not analysed |
| rotation detector's enable switches | bias_fall | 1.929 V | 1.988 V | tail nodes pulled below vss |
| `xbias.xma_inn` | bias_fall | under 1.95 V | 1.951 V | not analysed |
| `xdiv2.xbbn` | band15_low | under 1.95 V | 1.978 V | not analysed |

A rerun of the band15_high deck at fast, with its rawfile kept, showed the clock buffers' select node `sel_a` at 2.03 V at 13 ns, while the tank overshoots after the kick, and about 60 mV either side of vdd once the swing had settled. In the same overshoot the pmos gate net `gp_in` dipped to -0.07 V, with the `ext` devices' well at vdd. The crossing corners were not run.
