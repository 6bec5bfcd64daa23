# Model: jitter over the limit from the stack gate bias

The model's jitter from 10 kHz to 40 MHz is the root sum of every source's phase noise at the output, each through its own transfer. It is an estimate from simulated sensitivities and device noise.

## What the model shows

At tt the estimate is 1.73 ps against the specification's 1.5 ps, 1.50 ps at slow and 1.85 ps at fast (model bench, schematic, from a copy of the tree in which the band search's span check stood at 20 counts, first revision of the filter; see the results note). With the filter's second revision it is 1.99 ps at tt, vbgp alone 1.78 ps. The QVCO itself adds only 0.08 ps, because the loop suppresses its noise below the 3 MHz bandwidth and it is at -118 dBc/Hz at 1 MHz free-running. Three sources dominate.

| Source | Jitter at tt (ps) | Cause |
|---|---|---|
| vbgp | 1.52 | flicker noise of the PMOS gate bias (0.53 µV/√Hz at 100 kHz on the gate net), times a sensitivity of -450 MHz/V |
| vbgn | 0.66 | the same on the NMOS gate bias, times 544 MHz/V |
| pump | 0.49 | flicker noise of the pump's mirrors, which flows only during the 0.26 ns reset pulse |
| R1 | 0.09 | thermal noise |
| PFD receivers and divider output | 0.04 | 77 fs a receiver and 124 fs at the divider's output edge, once a reference cycle |
| vcm | 0.03 | 20 MHz/V |

The gate bias reaches each stack gate through 10 kΩ and the 7.4 to 8.4 pF coupling capacitor, a pole near 2 MHz. Its noise is flicker, concentrated from 10 kHz to a few hundred kHz, where the loop does not suppress the oscillator's noise enough. In the model, a single extra pole at 100 kHz on the gate nets would take vbgp from 1.75 to 1.15 ps, and a pole at 10 kHz to 0.28 ps (computed on the tt run of the previous core). A larger and longer current sink for vbgp (and source for vbgn), which cuts flicker in proportion to its area, or a filter of the bias below 10 kHz, would meet the row.

## Model refinements on the way

1. The pump's noise was first scaled by the on-time's duty alone, which gave 1.72 ps. Noise that is slow against the reference reaches the output as the average over each pulse, so it scales by the square of the duty, and only the white part scales by the duty. With that the pump gives 0.49 ps.
2. The bias noise was first read at the bias block's outputs, which left out the gate nets' RC and gave vbgp 1.80 ps. It is now read on one gate net of each type, behind its resistor and coupling capacitor.
3. The sensitivities were first taken 1.5 ns after a 20 mV step inside one run, which had not settled for vcm (143 against 214 MHz/V from separate runs on the previous core). They now come from runs from their own operating point with 50 mV in series, against the mean of the two lock-point runs.

These changes correct the model. None of them moves the jitter below the limit, which needs the bias noise lowered.
