# Model: figures at the three corners

These figures come from the `model` bench (`signoff sim signoff/vigiq.toml model --corner CORNER`), run on schematics. The bench follows the controller's rules in `model/rules.py` for the band and the trim, so each corner shows the code and trim that the controller would pick there. The jitter is an estimate from simulated sensitivities and device noise, with the reference taken as ideal. The reference adds 30.1 dB in band (20 log 32) to its own phase noise.

## Integrated tree

These runs are on copies of the tree taken after the bias, the varactor ladder, the pump, the filter and the controller's rules were final (filter R1 12 kΩ, C1 120 pF, R3 130 Ω, pump 240 µA at code 16, calibration taps at 4/12, 1/2 and 8/12 of vdd, 1024-cycle band counts), with `TRIM_TARGET` at 188.

| Figure | tt | slow | fast |
|---|---|---|---|
| Band code, trim code | 5, 14 | 6, 14 | 5, 12 |
| Calibration count difference | 198 | 200 | 216 |
| Kvco at the lock point (MHz/V) | 162.5 | 174.3 | 159.9 |
| Lock point (V) | 0.822 | 0.738 | 0.958 |
| Kvco of the low and high varactor groups (MHz/V) | 99.6, 62.1 | 72.5, 98.1 | 101.1, 56.8 |
| Varactor doublet pole, zero (MHz) | 1.16, 1.26 | 1.00, 1.09 | 1.50, 1.66 |
| Icp at the lock point, UP side (µA) | 213.1 | 182.1 | 235.6 |
| R1, C1, R3 as fitted (kΩ, pF, kΩ) | 12.2, 120.0, 0.10 | 14.4, 134.4, 0.17 | 10.4, 106.4, 0.07 |
| Crossover (MHz) | 1.84 | 1.94 | 1.75 |
| Bandwidth (MHz), limit 2.5 to 4 | 2.88 | 3.15 | 2.63 |
| Phase margin (degrees), limit 55 | 65.3 | 62.8 | 67.0 |
| Jitter, 10 kHz to 40 MHz (ps), limit 1.5 | 1.47 | 2.38 | 1.36 |
| of which pump, vbgp, vbgn, QVCO (ps) | 1.26, 0.62, 0.41, 0.07 | 2.26, 0.70, 0.09, 0.15 | 0.79, 0.69, 0.87, 0.06 |
| QVCO free-running at 1 MHz (dBc/Hz) | -118.2 | -111.9 | -120.0 |
| Trim target that centres the bandwidth | 203.0 | 188.8 | 224.8 |
| CPU, wall time of the bench (s) | 725, 672 | 685, 551 | 765, 618 |

The first run at tt swept the pump's DN side alone and read 1.57 mA, because with DN held on alone the UP current flows into the dummy, which its amplifier cannot hold, and the pump's matching loop turns its sink on `sn` fully on. The bench now takes Icp from the UP side, and the tt column was read again from that run's own output files by the final bench code, without a new simulation. Its CPU and wall time include the DN sweep. All three runs shared the machine with other benches at a load of 11 to 16 on eight cores. The first run at slow stopped because the filter fit missed its AC run by 0.117 in log near 30 MHz, where R1's own distributed capacitance shows, so the fit's tolerance is now 0.15.

### Trim target

The centring targets spread from 189 at slow to 225 at fast, and the first value of 188 left fast at 2.63 MHz, 5 % above the lower limit. `TRIM_TARGET` is now 206, the geometric middle of slow and fast, which puts both about 9 % from their centre. The trim table in `rtl/` was generated again from it and the logic bench run once. The model bench was not run again with 206.

### Pump noise

The pump now carries most of the jitter (1.26 ps at tt against 0.47 ps with the previous pump). Its output noise with both sides on is 8.0 nA/√Hz at 10 kHz against 0.66 nA/√Hz before, and the two meet above 1 MHz. That run holds `cp_out` with both sides on, so the matching loop's sink drives `out` rather than the dummy, and the loop that nulls it is open. Its integrator's noise then reaches the output with the open-loop gain, which a locked pump never gives it. We read the figure as an upper bound until the pump's noise is measured with the matching loop closed.


## Varactor doublet on the committed design

The loop now carries the varactors' gate network as fitted at each corner (see the note on the varactor doublet). On the tree of commit 3d83ac1 (filter R1 16 kΩ, C1 90 pF, R3 0.1 kΩ), the fitted pole and zero and the loop with and without the network were as follows.

| Figure | tt | slow | fast |
|---|---|---|---|
| Band code, trim code | 5, 19 | 6, 19 | 4, 17 |
| Kvco at the lock point (MHz/V) | 132.6 | 129.8 | 143.9 |
| Kvco of the low and high varactor groups (MHz/V) | 102.1, 33.6 | 76.0, 53.9 | 121.6, 22.5 |
| Doublet pole, zero (MHz) | 1.80, 1.95 | 1.55, 1.68 | 2.08, 2.30 |
| Bandwidth with, without the doublet (MHz) | 2.89, 3.06 | 2.74, 2.90 | 2.94, 3.13 |
| Phase margin with, without the doublet (degrees) | 61.3, 62.2 | 60.3, 61.1 | 61.6, 62.8 |
| Trim target that centres the bandwidth | 104.5 | 110.8 | 102.4 |

The doublet costs 5 to 6 % of bandwidth and about 1 degree of margin. The jitter at tt moved from 1.899 to 1.905 ps through the changed loop transfer.

## Bench time

The runs after the band search are independent once the lock point is known, so the bench runs them three at a time (each ngspice on one thread), and it runs codes 0, 15 and 8 of the band search together and both calibration taps together. The pump sweeps now take 22 steps instead of 0.02 V steps. All of these were measured at tt on one copy of the tree of commit 3d83ac1.

| Bench | CPU (s) | Wall (s) | Load on eight cores |
|---|---|---|---|
| Before, one run at a time | 525 | 547 | about 9 |
| New runs added, one at a time, with the DN sweep | 423 | 423 | about 9 |
| Final, three at a time | 620 | 495 | 11 to 16 |

The last run shared the machine with other benches at twice the load of the first, so its CPU time rose and its wall time fell less than the pool allows. The unkicked and kicked runs, about 115 s each alone, bound the wall time, so we expect about 200 s on an idle machine. This was not measured.

| Change | Effect at tt |
|---|---|
| Pump sweep in 22 steps instead of 56 points | every figure the same to six digits (Icp 192.58 µA) |
| Band codes 0, 15 and 8 together, taps together, later runs three at a time | every figure the same to six digits |
| 10 kicks a tank instead of 20 (not made) | the QVCO's integrated phase noise moved by -2.9 and +3.3 %, recomputed from the 20-kick run with every other kick |
| Fewer bias points for the device noise (not made) | that run takes 3 s |
| One kicked run a tank (tried and dropped) | the same at tt, four times the QVCO's jitter at slow (see the note on the kick split) |

The doublet fit adds three runs (about 13 s). With it the bandwidth at tt moved from 3.06 to 2.89 MHz and the jitter from 1.899 to 1.905 ps. Taking Icp from the UP side alone moved the bandwidth to 2.90 MHz and the jitter to 1.897 ps.

## Planted fault

The fault `model_pump_unit` doubles the width of the pump's unit cell. At tt it fails the bandwidth row on both trees: 4.26 MHz with 294 µA (UP and DN mean, 272 µA UP) at trim 19 on the tree of commit 3d83ac1 (one run at a time), and 4.83 MHz with 353 µA at trim 17 with the final pump and `TRIM_TARGET` 206, where the margin stays at 57.8 degrees. The fault's patch was rewritten for the final pump's unit widths (7.5 and 3 µm). The same patch is now the fault `pump_unit_width`, aimed at the pump_dummy row of the pump_match bench, which a copy with it missed at fast with the dummy 1322 mV from out (`signoff sim signoff/vigiq.toml pump_match --corner fast`): that bench takes about a third of the model bench's CPU, and signoff runs a fault's row at every corner of the row.

## Runs not made

The crossing corners have no `model` block in the crossings configuration, so the bench was not run there.
