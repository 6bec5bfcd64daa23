# Model: figures at the three corners

These figures come from the `model` bench (`signoff sim signoff/vigiq.toml model --corner CORNER`), run on schematics. The tree's own band search stops at every corner so far, because codes 0 and 15 differ by 32 to 34 counts in 256 reference cycles against the rule's minimum of 40 (see below). The figures therefore come from copies of the tree in which that one check stood at 20 counts. Every other rule and block is the tree's. The first three columns hold the filter's first revision (R1 18 kΩ, C1 65 pF, R3 0.8 kΩ), and the last holds its second (R1 16 kΩ, C1 90 pF, R3 0.1 kΩ) with the varactor as revised at the same time, run at tt only.

| Figure | tt | slow | fast | tt, second filter |
|---|---|---|---|---|
| Band code, trim code | 4, 15 | 5, 16 | 3, 13 | 5, 18 |
| Kvco at the lock point (MHz/V) | 146.7 | 155.9 | 156.6 | 132.6 |
| Kvco as the calibration counts it (MHz/V) | 156.2 | 159.9 | 158.2 | 132.7 |
| Lock point (V) | 0.888 | 0.768 | 0.888 | 0.812 |
| vctrl capacitance at 1 MHz (pF) | 2.33 | 2.32 | 2.40 | 2.01 |
| Icp, UP and DN at the lock point (µA) | 158.5, 158.8 | 139.2, 133.3 | 176.9, 183.9 | 183.7, 182.2 |
| Pump on-time (ps) | 258 | 372 | 200 | 258 |
| R1, C1 (kΩ, pF) | 18.1, 65.0 | 21.3, 72.8 | 15.5, 57.6 | 16.1, 90.0 |
| C2, R3, C3 (pF, kΩ, pF) | 0.091, 0.68, 0.051 | 0.094, 0.90, 0.046 | 0.090, 0.60, 0.048 | 0.087, 0.10, 0.057 |
| Crossover (MHz) | 1.81 | 1.86 | 1.90 | 1.78 |
| Bandwidth (MHz), limit 2.5 to 4 | 3.04 | 3.13 | 3.21 | 2.90 |
| Phase margin (degrees), limit 55 | 56.2 | 52.5 | 56.9 | 63.0 |
| Jitter, 10 kHz to 40 MHz (ps), limit 1.5 | 1.73 | 1.50 | 1.85 | 1.99 |
| of which QVCO, pump, vbgp, vbgn (ps) | 0.08, 0.49, 1.52, 0.66 | 0.13, 0.65, 1.34, 0.01 | 0.06, 0.42, 1.40, 1.12 | 0.08, 0.47, 1.78, 0.76 |
| QVCO free-running at 1 MHz (dBc/Hz) | -118.3 | -113.8 | -120.7 | -118.2 |
| Trim target that centres the bandwidth | 96.4 | 94.2 | 91.3 | 98.5 |
| CPU time of the bench (s) | 634 | 599 | 796 | 601 |

The jitter is an estimate from simulated sensitivities and device noise, with the reference taken as ideal. The reference adds 30.1 dB in band (20 log 32) to its own phase noise.

## Band search span

The revised varactor and the smaller bank give a band step of about 35 MHz, so codes 0 and 15 lie 4.16 and 3.65 GHz apart at the middle tap at tt (settled 8 ns runs, schematic). That is 32 to 33 counts in 256 cycles, below `BAND_SPAN_MIN` (40), and the controller's rule ends the band search with `frozen`. Either the minimum span comes down to about 25 counts or the bank's reach grows.

## Phase margin

With the first revision of the filter and about 2.3 pF of varactor on vctrl, the pole of R1 with the vctrl load sat near 3 to 4 MHz, under twice the crossover, and the phase margin was 52.5 degrees at slow. The second revision (R1 16 kΩ, C1 90 pF) with 2.0 pF on vctrl gives 63 degrees at tt, but it has not been run at slow or fast. The varactor's gate bias network (coupling capacitor and bias resistor) adds a pole and zero near 5 MHz that cost about 1 to 1.5 degrees more. The bench does not fit that network yet, although the loop model carries it.

## Trim target

The bandwidth at tt with the second filter, 2.90 MHz, sits below the window's geometric centre (3.16 MHz). The target that centres each corner was 96.4, 94.2 and 91.3 with the first filter, so slow and fast need 2.3 % and 5.3 % less than tt. Scaled the same way from 98.5 at tt with the second filter, a target of 96 centres the three corners together. `TRIM_TARGET` in `model/rules.py` still holds 92 because the controller's trim table is generated from it.

## Runs not made

The crossing corners have no `model` block in the crossings configuration, so the bench was not run there.

## Planted fault

The fault `model_pump_unit` doubles the width of the pump's unit cell. In the same copy with the second filter at tt it takes the pump to 259 µA up and 299 µA down at trim 18, and the bandwidth to 4.31 MHz, which fails the row, against 2.90 MHz without it. The phase margin stays at 55.6 degrees. In the tree itself the band search stops first, so every model row is unmeasured with or without the fault.

## CI run

With the span bar at 16 counts the tree's own band search ran at every corner. In the CI run of commit 3514202
(`signoff run`, schematic, filter of the second revision, `TRIM_TARGET` 96) the model bench picked band 5, 6 and
4 with trim 19, 19 and 17 at tt, slow and fast, and gave a bandwidth of 3.06, 2.90 and 3.13 MHz, a phase margin
of 62.2, 61.1 and 62.8 degrees and a jitter of 1.90, 1.78 and 2.04 ps, of which `vbgp` 1.69, 1.67 and 1.60 ps.
The bench took 547, 539 and 693 s of CPU. The planted fault `model_pump_unit` failed the bandwidth row in the
same run.
