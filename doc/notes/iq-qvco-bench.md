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

From `signoff sim signoff/vigiq.toml qvco --corner tt,slow,fast --samples 0 -j 1` (schematic, no mismatch), and the same with `signoff/crossings.toml` for the crossings.

| Corner | Code | Frequency | I/Q error | Duty | Tank amplitude | Buffer swing | Receiver capacitance | I less Q | CPU |
|---|---|---|---|---|---|---|---|---|---|
| tt | 4 | 4.057 GHz | 0.10° | 49.99 to 50.01 % | 0.461 V | 0.528 V | 29.96 fF | −0.086 fF | 89 s |
| slow | 5 | 4.067 GHz | 0.09° | 49.99 to 50.01 % | 0.357 V | 0.418 V | 32.05 fF | −0.092 fF | 79 s |
| fast | 4 | 4.030 GHz | 0.06° | 50.00 % | 0.550 V | 0.605 V | 28.72 fF | −0.080 fF | 91 s |
| slow_cold | 4 | 4.047 GHz | 0.15° | 49.98 to 50.02 % | 0.418 V | 0.497 V | 29.31 fF | −0.071 fF | 72 s |
| fast_hot | 5 | 4.113 GHz | 0.06° | 50.00 % | 0.382 V | 0.451 V | 32.60 fF | −0.105 fF | 69 s |

The CPU time is that of the one ngspice run, on a machine shared with other runs. Without mismatch the error is what remains of the start, and the duty cycle is 50 % within 0.03 %. The codes in `BAND` were chosen on an earlier core that ran about 1.3 % slower, so the frequencies now sit above 4.0 GHz.

The I and Q receivers differ by 0.11 fF a node at most, about 0.005 % of the 2.1 pF tank, against the 0.4 % that costs about 2°. Under mismatch the difference spreads to −0.52 to +0.43 fF (20 samples at slow), still 0.02 % of the tank.

## Mismatch samples

| Corner | Samples | I/Q error | Duty | Netlists |
|---|---|---|---|---|
| tt | 4 | 0.51 to 1.08° | 49.65 to 50.30 % | earlier core and bias |
| tt | 3 | 0.44 to 1.22° | 49.72 to 50.43 % | current |
| slow | 20 | 0.38 to 2.31° | 49.20 to 50.78 % | earlier core |
| slow | 20 | 0.43 to 2.53° | 49.14 to 50.86 % | current |
| fast | 4 | 0.48 to 0.76° | 49.74 to 50.21 % | earlier core and bias |

Every run took 49 to 106 CPU seconds, 69 s on average in the last slow run. With the current netlists 3 of the 20 slow samples miss 2° and 12 miss 1°. The duty cycle keeps well inside 47 to 53 %. The I/Q error misses the specification's 2° at slow (note on the I/Q error at slow), and the 1° stretch at every corner run.
