# I/Q error and duty cycle: the qvco bench

The `qvco` bench (`python3 -m vigiq.qvco`) runs the oscillator with everything that loads its tanks, as in the top level. It holds the bias block, the core with both coils, the four clock buffers into a 6.8 µm cap_mim_m3_1 (about 100 fF) a side, and both div_input copies. The I copy drives div2_cml, whose output drives div2_tspc, and the clock input of rotation_detect. The Q copy drives the detector's data input. The detector is disabled and `swap` is low, as after start-up. vctrl sits at vdd/2 behind 5 kΩ, the band code is the one nearest 4.0 GHz at each corner (`BAND` in the script), and the wire estimates are those of `spice/vigiq.spice`. signoff supplies the corner and, for the rows, one mismatch sample a run.

## Start and measurement

A kick from rest would leave the tanks some 10 ns from their amplitude, so the bench kicks the I tank with about 0.95 pC (2.1 pF times a settled amplitude) and the Q tank a quarter of 250 ps later. Q then starts lagging I at nearly its final amplitude, and what is left of the quadrature transient decays by about e every 2 ns. The run is 15 ns at a 1.25 ps step, and only 7 to 15 ns (about 32 cycles) is measured. A 2.5 ps step moved every figure by less than 0.005°, but we kept 1.25 ps.

The figures come from the differential zero crossings of the four buffer outputs (`vigiq/qvco.py`, tested in `tests/test_qvco.py`).

| Figure | Definition |
|---|---|
| `iq_error_deg` | For each pair clk0 to clk90, clk90 to clk180, clk180 to clk270 and clk270 to clk0, the mean delay from a rising crossing to the next one of the later phase, less a quarter period, in degrees. The largest magnitude of the four. |
| `duty_min_pct`, `duty_max_pct` | Mean time from a rising to the next falling crossing over the period, lowest and highest of the four outputs |
| `receiver_cap_difference_ff` | Capacitance that the I receiver shows its tank less that of the Q receiver, per node, from the fundamentals of node voltage and input current (through 0 V ammeters) |
| `buffer_tail_drain_v`, `receiver_tail_drain_v` | Tail drain voltage at the zero crossings of the feeding tank, lowest copy |

A reversed rotation reads as 180°, so it can never pass as a small error.

## Nominal figures

From `signoff sim signoff/vigiq.toml qvco --corner tt,slow,fast --samples 0 -j 2` (schematic, no mismatch, l = 1 µm tails), and the same with `signoff/crossings.toml` for the crossings.

| Corner | Code | Frequency | I/Q error | Duty | Tank amplitude | Buffer swing | Receiver capacitance | I less Q | CPU |
|---|---|---|---|---|---|---|---|---|---|
| tt | 4 | 4.059 GHz | 0.10° | 49.98 to 50.02 % | 0.464 V | 0.534 V | 29.99 fF | −0.092 fF | 59 s |
| slow | 5 | 4.070 GHz | 0.09° | 49.98 to 50.02 % | 0.355 V | 0.436 V | 32.32 fF | −0.103 fF | 57 s |
| fast | 4 | 4.040 GHz | 0.07° | 49.99 to 50.01 % | 0.552 V | 0.608 V | 28.67 fF | −0.085 fF | 48 s |
| slow_cold | 4 | 4.033 GHz | 0.14° | 49.97 to 50.03 % | 0.425 V | 0.545 V | 29.41 fF | −0.085 fF | 53 s |
| fast_hot | 5 | 4.138 GHz | 0.09° | 49.99 to 50.01 % | 0.388 V | 0.472 V | 32.76 fF | −0.112 fF | 50 s |

The CPU time is that of the one ngspice run, on a machine shared with other runs. Without mismatch the error is what remains of the start, and the duty cycle is 50 % within 0.03 %. The codes in `BAND` were chosen on an earlier core that ran about 1.3 % slower, so the frequencies now sit above 4.0 GHz.

The I and Q receivers differ by 0.12 fF a node at most, about 0.005 % of the 2.1 pF tank, against the 0.4 % that costs about 2°. Under mismatch the difference spreads to −0.52 to +0.43 fF (20 samples at slow), still 0.02 % of the tank.

## Mismatch samples

| Corner | Samples | I/Q error | Duty | Netlists |
|---|---|---|---|---|
| tt | 4 | 0.51 to 1.08° | 49.65 to 50.30 % | earlier core and bias |
| tt | 3 | 0.44 to 1.22° | 49.72 to 50.43 % | l = 0.5 µm tails |
| slow | 20 | 0.38 to 2.31° | 49.20 to 50.78 % | earlier core |
| slow | 20 | 0.43 to 2.53° | 49.14 to 50.86 % | l = 0.5 µm tails |
| fast | 4 | 0.48 to 0.76° | 49.74 to 50.21 % | earlier core and bias |
| tt | 20 | 0.30 to 1.78° | 49.45 to 50.43 % | current |
| slow | 5 | 0.89 to 1.47° | 49.51 to 50.67 % | current |
| fast | 5 | 0.38 to 1.36° | 49.76 to 50.31 % | current |
| slow_low_passives | 5 | 0.71 to 1.27° | 49.65 to 50.47 % | current |
| fast_high_passives | 5 | 0.43 to 1.80° | 49.67 to 50.42 % | current |

"Current" means l = 1 µm tails in clk_buffer and div_input (note on the tail headroom) and the bias block with its larger `vbgp` sink mirror. The corners ran with `signoff sim signoff/vigiq.toml qvco --corner tt --samples 20 -j 2` and `--corner slow` or `fast` with `--samples 5`, and the crossings with `signoff sim signoff/crossings.toml qvco --corner slow_low_passives --samples 5 -j 2` and the same at fast_high_passives. The bias block gained devices between the two sets of runs, which reorders the kit's mismatch draws, so sample numbers do not carry over from one set to the other.

Every run took 49 to 106 CPU seconds, 66 s on average over the last 40. With the current netlists no sample of the 40 misses 2°, and the worst are 1.78° at tt (sample 11) and 1.80° at fast_high_passives (sample 3). Slow and fast have not been run with 20 samples on them, and slow gave three misses of 20 before. The duty cycle keeps well inside 47 to 53 %. Every corner misses the 1° stretch.

| Crossing sample | I/Q error | Duty, lowest and highest |
|---|---|---|
| slow_low_passives 1 | 1.04° | 49.65, 50.26 % |
| slow_low_passives 2 | 0.92° | 49.91, 50.32 % |
| slow_low_passives 3 | 1.27° | 49.80, 50.18 % |
| slow_low_passives 4 | 0.96° | 49.78, 50.47 % |
| slow_low_passives 5 | 0.71° | 49.96, 50.18 % |
| fast_high_passives 1 | 0.43° | 49.67, 50.21 % |
| fast_high_passives 2 | 0.84° | 49.90, 50.27 % |
| fast_high_passives 3 | 1.80° | 49.79, 50.19 % |
| fast_high_passives 4 | 0.62° | 49.80, 50.42 % |
| fast_high_passives 5 | 0.86° | 49.94, 50.18 % |

At slow_low_passives the buffer tail drains read 0.20 to 0.23 V at the crossings, as low as at slow_cold, with `vcm` at 0.91 to 0.95 V. The buffer swing is larger there too (0.48 to 0.53 V a side against 0.42 V at slow), which points at more tail current from the bias block with low resistors. We have not checked the tail's operating point at that crossing.
