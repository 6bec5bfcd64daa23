# divider: simulated figures

## Row bench

The `divider` bench (`benches/divider.spice`) runs the divider as it sits on the chip. The bias block supplies `vbn` and the tank common mode, and a differential sine around `vcm`, through 150 Ω a side, stands in for the I tank. It feeds `div_input`, which also carries `rotation_detect`'s clock input, then the `divider` wiring level (div2_cml, div2_tspc, div8). `fb` drives the PFD with ref held low, so it sees the real receiver. `rst` falls at 2 ns through 1 kΩ.

The deck runs three times with trap and a 5 ps maximum step: at 3.3 and 4.75 GHz from 0.4 V peak a node, and at 3.3 GHz from 0.12 V a node, 10 % under the swing of code 15 at fast_hot, the weakest code that oscillates (band step bench, note on the weak clock). After the release it finds nine `fb` rising edges and counts the input cycles in each of the eight periods between them, or five edges and four periods in the weak case. A period is wrong when it is more than 0.25 input cycles off 32, and a period whose closing edge never comes counts as wrong too, so a stalled divider prints 8 (4 in the weak case) rather than a failed measure. `miscounts` is the sum over the three runs. Over the same periods it also prints the share of the period for which `fb` sits above vdd/2, lowest and highest of the three runs (`fb_duty_min_pct`, `fb_duty_max_pct`). That is `fb` as the PFD's receiver sees it.

All runs below are schematic, with estimated wire loads, through `signoff sim` on the tree with the 8 µm latch pairs and the larger slicers (note on the weak clock), when the weak case still counted eight periods. Each corner's header is signoff's own, from a scratch configuration that holds the corners of `signoff/vigiq.toml` and `signoff/crossings.toml`.

| Corner | miscounts | Periods at 3.3 GHz, 0.4 V | at 4.75 GHz, 0.4 V | at 3.3 GHz, 0.12 V | fb duty, three runs | Divider power at 3.3 / 4.75 GHz |
|---|---|---|---|---|---|---|
| tt | 0 | 31.99 to 32.08 | 31.99 to 32.09 | 31.99 to 32.06 | 50.36 to 50.52 % | 2.62 / 3.00 mW |
| slow | 0 | 31.99 to 32.09 | 31.99 to 32.02 | 31.99 to 32.08 | 50.51 to 50.70 % | 2.25 / 2.53 mW |
| fast | 0 | 31.99 to 32.04 | 31.99 to 32.09 | 31.99 to 32.04 | 50.25 to 50.38 % | 3.12 / 3.54 mW |
| slow_cold | 8 | 31.99 to 32.03 | no fb edge | 31.99 to 32.03 | 50.51 % | 2.22 mW / none |
| fast_hot | 0 | 31.99 to 32.04 | 31.99 to 32.06 | 31.99 to 32.04 | 50.33 to 50.49 % | 2.49 / 2.83 mW |
| slow_low_passives | 0 | 31.99 to 32.04 | 31.99 to 32.04 | 31.99 to 32.04 | 50.50 to 50.72 % | 2.48 / 2.77 mW |
| fast_high_passives | 0 | 31.99 to 32.08 | 31.99 to 32.13 | 31.99 to 32.08 | 50.25 to 50.37 % | 2.80 / 3.26 mW |

At slow_cold the converter stops above 4.5 GHz, which is above that crossing's highest band (4.284 GHz) and below the bench's 4.75 GHz (open item `divider_slow_cold_top`). ff at 1.89 V and 125 °C also gave 0 miscounts. The periods that are furthest from 32 are always the first after the release, while the AC-coupled clock and converter nodes settle. The power is that of the divider level alone (div2_cml with its bias and converters, div2_tspc and div8), averaged over the eight counted periods. `div_input` is not in it. The earlier design drew 2.08 / 2.27 mW at tt, and gave 0 miscounts at both frequencies at every corner and crossing above except slow_cold, which it had not run.

Before the div8 flip-flop was changed, the same bench gave 62.0 % of fb duty at slow and at slow_low_passives at 4.75 GHz, with the count still right (note on the div8 retiming). Those runs also had the new `div_input` and gave 0 miscounts at every corner and crossing.

With the planted slave clock-phase fault (`tests/faults/divider_slave_clock_phase.patch`) the bench at tt gave `miscounts = 16` before these changes. fb ran at 64 input cycles a period, so only five or six edges came in the window at each frequency. The patch still applies to the current div2_cml, and the CI run's planted fault runs the bench with its three cases.

## Mismatch

These samples ran on the div2_cml before the 8 µm latch pairs and the larger slicers, and have not been repeated since. The row has no samples of its own, so we ran the same bench with the kit's mismatch, one sample a run (`signoff sim signoff/vigiq.toml divider --corner slow --samples 5 -j 1`, and `--corner fast --samples 3`, schematic). Every kit device of the deck carries its mismatch, including the bias block, `div_input` and the PFD's receiver.

| Corner, sample | miscounts | Periods at 3.3 GHz | Periods at 4.75 GHz | fb duty at 3.3 / 4.75 GHz |
|---|---|---|---|---|
| slow 1 | 0 | 31.99 to 32.03 | 31.99 to 32.04 | 50.28 / 50.40 % |
| slow 2 | 0 | 31.99 to 32.03 | 31.99 to 32.04 | 50.59 / 50.83 % |
| slow 3 | 0 | 31.99 to 32.03 | 31.99 to 32.06 | 50.56 / 50.79 % |
| slow 4 | 0 | 31.99 to 32.03 | 31.99 to 32.04 | 50.88 / 51.28 % |
| slow 5 | 0 | 31.99 to 32.03 | 31.99 to 32.04 | 50.66 / 50.95 % |
| fast 1 | 0 | 31.99 to 32.01 | 31.99 to 32.04 | 50.14 / 50.22 % |
| fast 2 | 0 | 31.99 to 32.01 | 31.99 to 32.02 | 50.29 / 50.42 % |
| fast 3 | 0 | 31.99 to 32.01 | 31.99 to 32.04 | 50.28 / 50.39 % |

A run took about 190 CPU seconds. Fast ran three samples, not five, for lack of time.

## Random jitter

ngspice's devices are noiseless in a transient, so no divider run above says anything about random jitter. The model bench (`python3 -m model`) carries the divider as edge jitter on `fb`. It takes the last two inverting stages of div8 (`q4` to `fbn` to `fb`), reads the white current noise into each stage's output at mid-supply from `.noise` at 1 GHz, collects it over the edge's full-swing time at the slope of a simulated `fb` edge into the PFD's receiver, and divides by the stage's drive current. The result enters once a reference cycle, together with the two PFD receivers, and the closed loop low-passes it with a gain of N. A model bench run at tt (schematic, with the bias block's larger `vbgp` sink mirror) gave 124 fs at the divider's output edge and 77 fs a receiver, and 0.04 ps of the 0.94 ps at the output.

That estimate is not complete. It leaves out every stage before the output inverters: div_input, the CML latches and their AC-coupled converters in div2_cml, div2_tspc, and the clock-to-q of div8's retiming flip-flop, whose clock edge sets the time of `fb`. The ripple stages of div8 do not count, since the retiming removes their timing. It also leaves out flicker noise in all of them and noise on the divider's supply. Of these, the converters of div2_cml are the likeliest to matter, because their self-biased inverters slice a 2.35 GHz signal with slow edges. The term grows in proportion to the root sum of the edge jitters. With every other source as it is, a divider edge of 1 ps rms would raise it from 0.04 to about 0.23 ps and the total of that run from 0.94 to about 0.97 ps. We have not simulated the missing stages.

## Block benches

Every figure in this section predates the 8 µm latch pairs and the larger slicers. The block benches under `benches/blocks/` (`divider_count`, `divider_range`, `divider_release`, `divider_receiver`, `divider_wiring`, `div2_cml_input_cap`) are one copy each with `.lib` and `.temp` set at the top. Their fb now goes into the PFD with ref held low. Their figures from the first cut are no longer valid, because the CML stage has changed (see the note on free-running latches), and only the runs listed below were repeated.

`divider_wiring.spice` drives the divider level from a CML-like sine (0.4 V peak-to-peak a side at vdd − 0.2 V through 100 Ω), and `divider_receiver.spice` from a tank-like sine (1.0 V common mode, 0.3 V peak a node through 100 Ω) through `div_input`. Both use a 20 µA stand-in for the bias. We ran scratch copies of each at tt and at the slow and fast corners (ss, 1.71 V, 125 °C, high R and C, and ff, 1.89 V, −40 °C, low R and C, with the kit's corner files as signoff writes them), on the current div2_cml, div_input and div8. The copies also print the share of each period above vdd/2 for `fb`, the PFD receiver's output `fbc`, and the stage outputs `ck2` (div2_cml) and `ck4` (div2_tspc), over the three counted fb periods. Every period was within 0.04 input cycles of 32 (the first after the release) and within 0.002 cycles after it, so there was no miscount in any run.

| Bench, input | Corner | fb / fbc duty | ck2 / ck4 duty | Divider supply | CPU |
|---|---|---|---|---|---|
| wiring, 4.7 GHz | tt | 50.52 / 50.52 % | 47.6 / 53.0 % | 1.26 mA | 127 s, both inputs |
| wiring, 3.5 GHz | tt | 50.39 / 50.38 % | 48.2 / 52.3 % | 1.17 mA | |
| wiring, 4.7 GHz | slow | 50.72 / 50.66 % | 49.6 / 56.0 % | 1.22 mA | 103 s, both inputs |
| wiring, 3.5 GHz | slow | 50.54 / 50.49 % | 50.0 / 54.4 % | 1.14 mA | |
| wiring, 4.7 GHz | fast | 50.36 / 50.44 % | 46.7 / 51.0 % | 1.30 mA | 111 s, both inputs |
| wiring, 3.5 GHz | fast | 50.26 / 50.33 % | 46.4 / 50.8 % | 1.20 mA | |
| receiver, 4.7 GHz | tt | 50.52 / 50.51 % | 47.0 / 53.0 % | 1.26 mA | 65 s |
| receiver, 4.7 GHz | slow | 50.71 / 50.67 % | 49.7 / 56.0 % | 1.22 mA | 74 s |
| receiver, 4.7 GHz | fast | 50.37 / 50.45 % | 45.5 / 51.1 % | 1.29 mA | 61 s |

The divider supply is the mean over the three counted periods and does not include `div_input`. `ck2` and `ck4` are far from 50 % because the converter's inverters and the TSPC stage have unequal rising and falling delays. div8 and the PFD use only their rising edges, and div8's retiming keeps `fb` between 50.2 and 50.8 %.

The figures below for `divider_count`, `divider_range` and `divider_release` predate the div8 change and the l = 1 µm tails, and were not repeated.

`divider_count.spice` at tt (bench stand-in for the bias, clock 0.4 V peak-to-peak a side at vdd − 0.2 V through 100 Ω, `rst` falling at 3 ns):

| Input | fb periods in input cycles | Release to first fb edge | Input edge to fb edge | div2_cml | div2_tspc | div8 |
|---|---|---|---|---|---|---|
| 4.75 GHz | 32.028, 32.001, 32.000, 32.000 | 13.9 cycles | 0.59 ns | 1.07 mA | 0.083 mA | 0.062 mA |
| 3.3 GHz | 32.019, 32.001, 32.000, 32.000 | 10.4 cycles | 0.58 ns | 1.01 mA | 0.058 mA | 0.043 mA |

The stage currents are averaged over four whole fb periods, and div2_cml's includes its bias and converters. The first cut drew 2.14 mA in div2_cml at 4.7 GHz on the per-corner copy of this deck.

`div2_cml_input_cap.spice` at tt gives 47.7 to 47.8 fF a side from 3.5 to 4.7 GHz, against 4.4 fF for the first cut's followers. It is the 200 fF coupling in series with the 20 µm clock gate. `div_input` carries it at its output, behind its cascode, and the bench's receiver output still swung 0.72 to 0.93 V peak-to-peak differential at 4.75 GHz over the corners and crossings in the scratch runs of the hot note.

`divider_range.spice` at ss, 1.71 V, 125 °C with typical passives, three periods at each input: every period was within 0.02 cycles of 32 at 3.0, 3.4, 5.0, 5.5, 5.75 and 6.0 GHz. The first cut lost the first period at 6.0 GHz on the per-corner copy of this deck.

`divider_release.spice` at tt and 4.0 GHz, `rst` released at eight points half an input cycle apart from 3.0 to 3.875 ns:

| Figure | Result |
|---|---|
| div2_tspc leaves reset after `rst` | 1.31 ns |
| First fb edge after `rst` | 11.7 or 13.2 input cycles, alternating with the release point |
| fb edge within the input cycle | 0.827 to 0.833, all eight runs |
| First fb period | 32.017 to 32.023 input cycles |

## Not run

The current in reset was not simulated. The range and release sweeps ran at one corner each, and `divider_count`, `divider_range` and `divider_release` were not repeated after the div8 change. The mismatch samples, the block benches and the planted fault were not repeated on the current div2_cml outside CI. The missing stages of the divider's random jitter are listed above.
