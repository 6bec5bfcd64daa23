# divider: simulated figures

## Row bench

The `divider` bench (`benches/divider.spice`) runs the divider as it sits on the chip. The bias block supplies `vbn` and the tank common mode, and a differential sine of 0.4 V peak a node around `vcm`, through 150 Ω a side, stands in for the I tank. It feeds `div_input`, which also carries `rotation_detect`'s clock input, then the `divider` wiring level (div2_cml, div2_tspc, div8). `fb` drives the PFD with ref held low, so it sees the real receiver. `rst` falls at 2 ns through 1 kΩ.

The deck runs twice, at 3.3 and 4.75 GHz, with trap and a 5 ps maximum step. After the release it finds nine `fb` rising edges and counts the input cycles in each of the eight periods between them. A period is wrong when it is more than 0.25 input cycles off 32, and a period whose closing edge never comes counts as wrong too, so a stalled divider prints 8 a frequency rather than a failed measure. `miscounts` is the sum over both frequencies.

All runs below are schematic, with estimated wire loads, through `signoff sim` (tt, slow and fast from `signoff/vigiq.toml`, the crossings from `signoff/crossings.toml`). CPU is the user time of one run, both frequencies, on a shared machine.

| Corner | miscounts | Periods at 3.3 GHz, input cycles | Periods at 4.75 GHz | Divider power at 3.3 / 4.75 GHz | CPU |
|---|---|---|---|---|---|
| tt | 0 | 31.99 to 32.01 | 31.99 to 32.02 | 2.05 / 2.23 mW | 234 s |
| slow | 0 | 31.99 to 32.03 | 31.99 to 32.11 | 1.68 / 1.83 mW | 193 s |
| fast | 0 | 31.99 to 32.01 | 31.99 to 32.04 | 2.56 / 2.76 mW | 234 s |
| slow_low_passives | 0 | 31.99 to 32.01 | 31.87 to 32.02 | 2.01 / 2.16 mW | 194 s |
| fast_hot | 0 | 31.99 to 32.01 | 31.99 to 32.02 | 1.95 / 2.12 mW | 215 s |
| slow_cold | 0 | 31.99 to 32.04 | 31.99 to 32.02 | 1.71 / 1.83 mW | 185 s |
| fast_high_passives | 0 | 31.99 to 32.03 | 31.99 to 32.02 | 2.08 / 2.28 mW | 192 s |

The periods that are furthest from 32 are always the first after the release, while the AC-coupled clock and converter nodes settle. Every later period is within 0.02 cycles. The power is that of the divider level alone (div2_cml with its bias and converters, div2_tspc and div8), averaged over the eight counted periods. `div_input` is not in it.

With the planted slave clock-phase fault (`tests/faults/divider_slave_clock_phase.patch`) the same bench at tt gave `miscounts = 16`. fb ran at 64 input cycles a period, so only five or six edges came in the window at each frequency.

## Block benches

The block benches under `benches/blocks/` (`divider_count`, `divider_range`, `divider_release`, `divider_receiver`, `divider_wiring`, `div2_cml_input_cap`) are one copy each with `.lib` and `.temp` set at the top. Their fb now goes into the PFD with ref held low. Their figures from the first cut are no longer valid, because the CML stage has changed (see the note on free-running latches), and only the runs listed below were repeated.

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

Mismatch, jitter, the duty cycle of the divider outputs and the current in reset were not simulated. `divider_receiver.spice` and `divider_wiring.spice` were not repeated on the repaired CML stage, and the range and release sweeps ran at one corner each.
