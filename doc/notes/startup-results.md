# Start-up and rotation correction: bench and results

The `startup` bench (`vigiq/startup.py`, run by signoff as `python3 -m vigiq.startup`) checks that the oscillator starts at every kick phase and that the controller's rotation correction leaves Q lagging I at the clock outputs. It takes the oscillator section of `spice/vigiq.spice` as it is: the bias, the QVCO with both coils, the four clock buffers into 100 fF a side, both `div_input` copies and `rotation_detect`. The I copy of `div_input` also drives `div2_cml`, held in reset as it is during the read, with a 10 fF MIM for the TSPC stage's clock input. The band is code 8, the band search's first trial, and vctrl sits at vdd/2 through 10 kΩ. Every control pin is driven through 1 kΩ.

## One start

Each of the eight runs starts from the operating point with the bias enabled and `en_osc` low.

| Time | Event |
|---|---|
| 1.0 ns | `en_osc` rises (50 ps edge) |
| 1.2 ns | 40 fC into the I tank (0.5 mA for 80 ps) |
| 1.2 ns + k/8 of the tank period | 40 fC into the Q tank, k = 0 to 7 |
| 16, 20, 24, 28 ns after the edge | `q_leads` read |
| 0.6 ns after the last read | swap raised (50 ps edge) when the rule says so |
| 33 ns | end, clk90 against clk0 over the last 6 cycles |

The tank period comes from kick 0 (20 cycles at the end of its run), so k = 2 starts Q a quarter period behind I (the wanted rotation) and k = 6 a quarter period ahead (exactly reversed). The bench also prints the phase of Q after I over the first cycles after the later kick, to show that the starting states cover both rotations.

The read follows the controller's rule in `model/rules.py`: four reads, and the swap is set only when all four agree. A read between 0.3 and 0.7 of vdd counts as a disagreement. The swap is applied inside the same ngspice run (`stop when time`, `alter` of the swap source, `resume`), and afterwards the bench checks from the saved waveform that the swap matches the rule.

A start counts as reversed when the tank swings less than 0.2 V differential, the reads disagree, the swap does not follow the reads, or clk90's rising differential zero crossing does not come 60 to 120 degrees after clk0's. The clock phase needs both clocks within 20 % of 4 GHz and within 2 % of each other, so a halved clock or a swapped edge cannot pass as quadrature.

## Read timing

The controller waits 64 reference cycles (512 ns) after `en` and reads 4 cycles apart. Eight starts of that length do not fit the bench's time budget, so the bench reads 4 ns apart from 16 ns after the edge. That stands for the real read only when nothing moves between the two, so the bench measures, for every stack gate net and for `vcm`, `vbgn`, `vbgp` and `vbn`, the time after which its cycle-by-cycle mean stays within 10 mV of its final value. It also extrapolates each net's last 12 ns to 200 ns after the edge, the plan's bound for the enable edge (a shrinking tail as a geometric series, any other in a straight line), and counts a net that would still move by more than 10 mV as not settled. The bench fails, with no figure, when any net has not settled by the first read. It also prints whether `q_leads` stays at the level of the first read to the end of the run.

The first reads came 12 ns after the edge. In `signoff sim signoff/vigiq.toml startup --corner slow --at temp=-40` (schematic) `vbgp` settled only 12.5 ns after the edge at kick 6, after the first read, although every start still ended right. The reads moved to 16 ns and the bench now enforces the order.

## Results

Schematic runs of `signoff sim signoff/vigiq.toml startup --corner C --at temp=T`, with the CPU time of the one ngspice process that runs all eight kicks:

| Corner | Temperature | Reversed starts | Q after I after the kicks, k = 2 and 6 | Latest settling (net) | clk90 after clk0 | CPU |
|---|---|---|---|---|---|---|
| tt | −40 °C | 0 | 92 and 277 degrees | 11.5 ns (`vbgp`) | 90.0 degrees | 319 s |
| tt | 125 °C | 0 | 93 and 262 degrees | 13.6 ns (`vbgp`) | 90.0 degrees | 301 s |
| slow | −40 °C | 0 | 89 and 322 degrees | 10.6 ns (`vbgp`) | 90.0 degrees | 311 s |
| slow | 125 °C | 0 | 83 and 275 degrees | 14.2 ns (`vbgp`) | 90.0 degrees | 286 s |
| fast | −40 °C | 0 | 86 and 340 degrees | 8.9 ns (`vbgp`) | 90.0 degrees | 310 s |
| fast | 125 °C | 0 | 89 and 269 degrees | 10.8 ns (`vbgp`) | 90.0 degrees | 255 s |

The crossing slow_cold (`signoff sim signoff/crossings.toml startup --corner slow_cold`) is the same case as slow at −40 °C and gives the same figures, 0 reversed starts in 248 s of CPU.

After the stacked `vbgp` sink mirror and the moved varactor taps, slow at −40 °C and fast at 125 °C were run again (schematic) and gave 0 reversed starts in 224 s and 216 s of CPU. The other four cases were not rerun.

The bench starts with the bias already settled. The bias enable edge, the controller's 512 ns wait and its reads 32 ns apart are run outside CI by `make startup-sequence`, and the note on the start-up sequence gives its figures.

Every start, the exactly reversed one included, turns to Q lagging I within a few nanoseconds of the kicks, before the first read. The stack wiring favours that rotation (see the note on the rotation wiring), so at all six cases all four reads were low, `q_leads` stayed low to the end of the run and no swap was set. No net was still moving by the first read in any run. The swap path itself is covered by the planted fault `startup_readout_inverted`, which crosses the detector's readout inputs. With it applied to a copy of the tree, the same run at tt and −40 °C reads 1 four times at every kick, raises the swap during the run, and ends with clk90 270.8 degrees after clk0, so the row reads 8 reversed starts.
