# div2_cml: latches stopped by a weak clock, and a converter too slow at slow_cold

## What we saw

Band search counts code 0 and then code 15 at the middle tap, without resetting the divider between them. At fast_hot (ff, 1.71 V, 125 °C, low R and C) code 15 has the weakest swing of any code that oscillates. The band step bench (`vigiq/band_step.py`) runs the extracted core with every tank load of the top level, the bias block, the whole divider into the PFD, and vctrl held on the filter's middle tap. It releases the divider at 5 ns with code 0 running and steps the code to 15 at 30 ns. On the earlier div2_cml it gave 22 miscounts at fast_hot (`signoff sim signoff/crossings.toml band_step --corner fast_hot`, 96 ns after the step). Every fb period after the step was 16 VCO cycles. The tank settled at 0.267 V (half the peak-to-peak of ip less in), the clock at the div2_cml gates dipped to 0.156 V after the step, and the slave latch's output fell from 0.421 V to 2 mV. The CML stage had stopped, and div2_tspc was clocked by what was left at the slicer output.

The same bench at slow_cold (ss, 1.71 V, −40 °C, high R and C) gave 2 miscounts. There the first period, at code 0 and 4.20 GHz, came out at 41.9 VCO cycles. The divider bench at slow_cold gave 8 miscounts, all at 4.75 GHz. That crossing had not been run on the divider since the slicer loads were added (note on the converter overshoot).

## Cause

The stopped state is stable. In a scratch deck of the bias block, `div_input`, the divider and the PFD, fed by a sine through 150 Ω, the latches at fast_hot stopped after a dip of a few nanoseconds and stayed stopped at 0.25 V at the clock gates. Released from reset with no clock, they restarted only above about 0.27 V. At 125 °C and low R the 4 µm input and regeneration pairs carry about 1 mS each at the balanced point against 1.32 kΩ, so the loop gain at the balanced point is barely above one and a weak clock holds the latches there. `div_input` cannot make up for it, because its output is bounded by its tail current times its load (0.33 to 0.44 V) and it loses about a quarter of that in the 200 fF coupling.

At slow_cold the CML stage divided at 4.75 GHz, but the slicer's second inverter reached only 0.98 V on its 12 fF load and the converter never switched.

## Attempts

All runs were in the scratch deck, schematic. The weak-clock attempts used fast_hot and 3.6 GHz, with the clock off for 10 ns after the release and then at a fixed amplitude a node. The table gives the least amplitude at which the divider restarted.

| Attempt | Change | Restarts from | Clock at the gates there |
|---|---|---|---|
| 0 | earlier design | 0.30 V (fails at 0.20 V) | 0.29 V |
| 1 | 40 µm clock pairs | fails at 0.22 V | 0.19 V, more lost in the coupling |
| 2 | 12 µm clock pairs | 0.22 V | 0.30 V |
| 3 | 400 fF couplings | 0.18 V | 0.26 V |
| 4 | `div_input` loads of 510 Ω | 0.15 V | 0.27 V |
| 5 | 0.3 mA tails, 2 kΩ loads | 0.15 V (fails at 0.12 V) | 0.22 V |
| 6 | 6 µm input and regeneration pairs | 0.10 V (fails at 0.08 V) | 0.16 V |
| 7 | 8 µm input and regeneration pairs | 0.08 V | 0.14 V |

Attempt 4 changes a block on both tanks and moves its output common mode 75 mV down, so we took the latch's own gain (attempt 7). With it the divider restarted from 0.10 V a node at 3.3 GHz at tt, slow, fast and six crossings (the two added here are ff at 1.89 V and 125 °C and ss at 1.89 V and −40 °C), and at 4.75 GHz at all of them but slow_cold, where the converter stopped.

The slicer is a trade between speed at slow_cold and the gate-drain kick at fast, because every edge that is fast enough at ss, 1.71 V, −40 °C is about twice as fast at ff, 1.89 V, −40 °C. We ran slicers of 1, 1.5 and 2 times their size, their output loads at 2.3, 2.8 and 3.1 µm plates, converters of 1, 1.5 and 2 times, and loads on `out` of 2.3, 2.8 and 3.5 µm, in the same scratch deck at slow_cold (4.75 GHz) and fast (3.3 and 4.75 GHz). The kick on the slicer outputs at fast went from 1.936 V (earlier design) to 1.930 to 1.942 V for 1.5 times and 1.941 to 1.949 V for 2 times. The 1.5 times slicers divided at 4.75 GHz at slow_cold only with no load on `out`, whose own kick then reached 1.953 V. A local supply for the slicers and converters, fed through about 130 or 260 Ω, cut the kicks to 1.88 to 1.91 V but dropped 44 to 101 mV and lost 4.75 GHz at slow_cold.

## Fix

div2_cml's input and regeneration pairs are 8 µm (two fingers), the slicers are 4/2 µm inverters behind 100 fF, their outputs carry 16 fF, the converters are 3/1.5 µm, and `out` carries 12 fF beside the TSPC clock input. The clock pair, tails, loads and `div_input` are as before.

## Results

The band step bench on this design, `signoff sim` with each corner's header, extracted core, 96 ns after the step (the row's run stops 48 ns after it):

| Corner | Tank at code 0 / 15 | Code 15 | Least clock at the gates after the step | Miscounts |
|---|---|---|---|---|
| tt | 0.813 / 0.453 V | 3.707 GHz | 0.249 V | 0 |
| fast | 0.994 / 0.751 V | 3.729 GHz | 0.334 V | 0 |
| slow_cold | 0.721 / 0.350 V | 3.640 GHz | 0.211 V | 0 |
| fast_hot | 0.720 / 0.267 V | 3.829 GHz | 0.155 V | 0 |
| slow_low_passives | 0.649 / 0.327 V | 3.805 GHz | 0.161 V | 0 |
| fast_high_passives | 0.981 / 0.543 V | 3.616 GHz | 0.277 V | 0 |
| ff, 1.89 V, 125 °C | 0.833 / 0.331 V | 3.826 GHz | 0.226 V | 0 |
| ss, 1.89 V, −40 °C | 0.854 / 0.460 V | 3.629 GHz | 0.284 V | 0 |

At slow (ss, 1.71 V, 125 °C) code 15 does not oscillate (open item `startup_low_band`), so the bench fails there. In that run the tank died within the run, and after one long period of 327 VCO cycles fb gave no edge.

The period that holds the step reads up to 0.44 VCO cycles short of 32, because the divider's delay (0.45 to 0.82 ns in these runs) spans fewer cycles once the tank slows. The bench judges that period to half a cycle, and every other period to a quarter. The counts above were read again from the runs' waveforms with that rule. At fast_hot, slow_cold and slow_low_passives the runs' own figure was 1, from the step's period alone.

The divider bench now runs a third case, 3.3 GHz from 0.12 V a node, 10 % under code 15's swing at fast_hot, over four periods. The runs below counted eight. On the earlier design it gave 8 miscounts at fast_hot, all in that case. On this design it gave 0 at tt, slow, fast, fast_hot, slow_low_passives, fast_high_passives and ff at 1.89 V and 125 °C. At slow_cold it gave 8, all at 4.75 GHz. A scratch copy of that deck with other frequencies divided at 4.3, 4.4 and 4.5 GHz and stopped at 4.6 GHz. On the earlier design the same copy stopped at 4.0, 4.1 and 4.2 GHz. slow_cold's highest band tops out at 4.284 GHz, so the crossing is covered with 5 % to spare, and the 4.75 GHz case there is an open item (`divider_slow_cold_top`).

The stress bench (`signoff sim`, extracted core) gave 1.941 V at fast, now on the slicer's output nfet and the converter, against 1.938 V before, and 1.947 V at fast_high_passives, where the master latch's load node at the release ties the bank switches. The divider level drew 2.62 and 3.00 mW at 3.3 and 4.75 GHz at tt (divider bench), against 2.08 and 2.27 mW, most of it the self-biased slicers' own current.

With no input at all the latches run free near 6 GHz in both designs. At fast_hot over 57 ns the earlier design gave 7 fb edges and this one 10. At slow and tt each design gave at most one, and the band step run at slow shows fb going quiet once the tank has died.
