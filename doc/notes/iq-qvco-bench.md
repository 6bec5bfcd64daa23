# I/Q error and duty cycle: the qvco bench

The `qvco` bench (`python3 -m vigiq.qvco`) runs the oscillator with everything that loads its tanks, as in the top level. It holds the bias block, the core with both coils, the four clock buffers into a 6.8 µm cap_mim_m3_1 (about 100 fF) a side, and both div_input copies. The I copy drives div2_cml, whose output drives div2_tspc, and the clock input of rotation_detect. The Q copy drives the detector's data input. The detector is disabled and `swap` is low, as after start-up. vctrl drives the varactors through 5 kΩ, and the wire estimates are those of `spice/vigiq.spice`. signoff supplies the corner and, for the rows, one mismatch sample a run. The bench measures at the band code and vctrl on which the controller would lock, and it finds both in every run on its own circuit.

## Operating point

Each run of the bench is one ngspice process in pipe mode (`Session` in `vigiq/spice.py`). The deck is loaded once, and every transient after that only alters the four band sources and the vctrl source. The calibration runs and the measurement therefore see the same devices and the same mismatch draws, and the deck is parsed once in place of ten times (4.4 to 5.9 s each on this machine).

The band search follows the controller's rules (`band_search` in `model/rules.py`) on the count that 1024 reference cycles would give, from the frequency at the middle tap (vdd/2). The kicks start both tanks near their final swing, and the frequency over the last 1.5 ns is compared with that over the 1.5 ns before. Each calibration run is paused at 4, 5, 6 and 8 ns (ngspice's `stop when` and `resume`) and read there; it ends at the first check where its two windows differ by less than one count (3.9 MHz), and one that still differs at 8 ns fails the bench. Before that, a run that had not settled at 4 ns ran again from the start for 8 ns (see the section on the calibration checks below). At the chosen code the bench then runs the low and high taps (4/12 and 8/12 of vdd) and fits a parabola through the three taps, as the pump bench does. The lock vctrl is where the parabola crosses 4.0 GHz, and it must lie inside the pump's window of 0.35 V to vdd − 0.35 V. Kvco is the parabola's slope there. The band step is the difference between the middle-tap frequencies of the chosen code and a neighbour, taken from the search's own runs. The neighbour is run only when the search did not count one.

The measurement then runs at that code and vctrl. The bench fails when the measured frequency lies more than half a band step from 4.0 GHz. Beside the quadrature figures it prints `band_code`, `lock_vctrl_v`, `kvco_mhz_per_v`, `band_step_mhz` and `frequency_error_mhz`. The core bench (`vigiq/core.py`) calibrates the same way on its own circuit, with vctrl through the loop filter's R1 and R3.

## Start and measurement

A kick from rest would leave the tanks some 10 ns from their amplitude, so the bench kicks the I tank with about 0.95 pC (2.1 pF times a settled amplitude) and the Q tank a quarter of 250 ps later. Q then starts lagging I at nearly its final amplitude, and what is left of the quadrature transient decays by about e every 2 ns. The measurement is 15 ns long, and only 7 to 15 ns (about 32 cycles) is measured. The calibration runs and the measurement share one step limit, so that the fitted lock point is where the measurement runs. That limit is 4 ps, after the checks below.

The figures come from the differential zero crossings of the four buffer outputs (`vigiq/qvco.py`, tested in `tests/test_qvco.py`).

| Figure | Definition |
|---|---|
| `iq_error_deg` | For each pair clk0 to clk90, clk90 to clk180, clk180 to clk270 and clk270 to clk0, the mean delay from a rising crossing to the next one of the later phase, less a quarter period, in degrees. The largest magnitude of the four. |
| `lag_error_clk0_deg` and the other three | Each pair's error, named by its leading phase |
| `duty_min_pct`, `duty_max_pct` | Mean time from a rising to the next falling crossing over the period, lowest and highest of the four outputs |
| `receiver_cap_difference_ff` | Capacitance that the I receiver shows its tank less that of the Q receiver, per node, from the fundamentals of node voltage and input current (through 0 V ammeters) |
| `buffer_tail_drain_v`, `receiver_tail_drain_v` | Tail drain voltage at the zero crossings of the feeding tank, lowest copy |
| `frequency_error_mhz` | Measured frequency less 4.0 GHz |

A reversed rotation reads as 180°, so it can never pass as a small error. After `signoff run signoff/vigiq.toml`, `python3 -m vigiq.iq_stats` (also part of `make check`) reads every sample's run folder and prints each pair's mean and rms lag error at each corner.

## Step check

Both runs below are `signoff sim signoff/vigiq.toml qvco --corner slow --samples 0` on the extracted core, with the calibration and the measurement at the step named. The lag errors moved by less than 0.0001°, well inside 0.005°. The calibration's frequencies came out about 1 MHz lower at 2.5 ps, and the fitted lock point followed them, so both measurements ran within 0.2 MHz of 4.0 GHz.

| Figure | 1.25 ps | 2.5 ps |
|---|---|---|
| band code | 6 | 6 |
| lock vctrl | 0.8905 V | 0.8960 V |
| Kvco at the lock point | 175.3 MHz/V | 175.7 MHz/V |
| band step, codes 6 and 5 | 40.08 MHz | 40.05 MHz |
| frequency error | +0.085 MHz | +0.177 MHz |
| lag error clk0, clk90, clk180, clk270 | −0.10251, 0.08273, −0.07559, 0.09514° | −0.10259, 0.08276, −0.07563, 0.09522° |
| duty cycle | 49.995 to 50.005 % | 49.995 to 50.005 % |
| CPU, whole run | 274 s | 125 s |

Code 15 did not settle in 4 ns in either run and read 3.697 GHz from its 8 ns rerun. The bench as it was before, at code 5 with vctrl at vdd/2 and a 1.25 ps step, gave 4.0334 GHz, 0.108° and 76 s of CPU in the same command.

### 4 ps

The 60 samples of the qvco bench took about a quarter of the CPU of a whole CI run, so the limit was
checked again on the re-centred tank, with `signoff sim signoff/vigiq.toml qvco --corner tt --samples 0`
and the calibration and the measurement at each step below. Every time point of a calibration run sits on
the limit (97 % of them at 2.5 ps, 96 % at 3.5 ps), so the CPU goes as its inverse. The lock point moves
up with trap's frequency error, (2 pi f h)^2 / 12 of f: about 1.3 MHz at 2.5 ps, 3.4 MHz at 4 ps and
5.3 MHz at 5 ps. The lag errors hold to 0.0002° up to 4 ps and move by 0.003° at 5 ps, so the limit is
now 4 ps. The four runs ran side by side with other runs, so their CPU times are only a guide.

| Figure | 2.5 ps | 3.5 ps | 4 ps | 5 ps |
|---|---|---|---|---|
| band code | 5 | 5 | 5 | 5 |
| lock vctrl | 0.9007 V | 0.9091 V | 0.9144 V | 0.9275 V |
| Kvco at the lock point | 143.7 MHz/V | 144.3 MHz/V | 144.8 MHz/V | 145.8 MHz/V |
| band step | 39.29 MHz | 39.20 MHz | 39.17 MHz | 39.12 MHz |
| frequency error | −0.18 MHz | −0.29 MHz | −0.34 MHz | −0.42 MHz |
| iq_error | 0.0715° | 0.0717° | 0.0715° | 0.0682° |
| duty cycle | 49.999 to 50.001 % | same | same | same |
| CPU, whole run | 212 s | 169 s | 156 s | 113 s |


## Runs at the lock point

The runs of this section and the step check above used the clock buffer with 24/0.15 µm pairs. The figures of the present buffer, with 20 samples at each corner, are in the note on the I/Q error.

| Command | Run | Code | Lock vctrl | Frequency error | I/Q error | Lag errors clk0, clk90, clk180, clk270 | Duty | CPU |
|---|---|---|---|---|---|---|---|---|
| `signoff sim signoff/vigiq.toml qvco --corner slow --samples 3 -j 3` | sample 1 | 6 | 0.9033 V | +0.766 MHz | 1.861° | −1.861, 0.628, −0.499, 1.733° | 49.54 to 50.23 % | 188 s |
| same | sample 2 | 6 | 0.9034 V | +0.084 MHz | 1.185° | −0.540, 0.492, −1.137, 1.185° | 49.79 to 50.31 % | 164 s |
| same | sample 3 | 6 | 0.9038 V | +0.275 MHz | 0.840° | −0.301, −0.320, −0.218, 0.840° | 49.83 to 50.18 % | 156 s |
| `signoff sim signoff/qvco_core.toml core --corner slow` | no mismatch | 6 | 0.8931 V | +0.882 MHz | 0.103° | −0.103, 0.083, −0.076, 0.095° | | 136 s |

Kvco came out at 174.5 to 176.3 MHz/V and the band step at 39.4 to 40.1 MHz. Code 15 needed the 8 ns rerun in every run, and in sample 1 so did code 8 at the middle tap and code 6 at the low tap. The three samples ran side by side on a machine shared with other runs. The same deck with the fixed code gave 1.802° in sample 1 and 1.199° in sample 2 (`--samples 2 -j 2`), with the same mismatch draws, since the devices and their order did not change. Over the three samples `python3 -m vigiq.iq_stats build/signoff/vigiq.sim.qvco --corners slow` gave these.

| Pair | Mean | Rms |
|---|---|---|
| clk0 to clk90 | −0.901° | 1.133° |
| clk90 to clk180 | +0.266° | 0.496° |
| clk180 to clk270 | −0.618° | 0.728° |
| clk270 to clk0 | +1.253° | 1.305° |

The nine calibration transients add up to 40 ns of simulated time against the measurement's 15 ns, so a run at slow takes 125 s of CPU against 76 s for the bench with a fixed code at 1.25 ps. tt and fast have not been run with the calibration, and no corner has been run with 20 samples.

## Earlier runs at fixed codes

The runs below are from the bench before it calibrated itself. It then held vctrl at vdd/2 and used a band code per corner picked on an earlier core that ran about 1.3 % slower, so the frequencies sat above 4.0 GHz.

From `signoff sim signoff/vigiq.toml qvco --corner tt,slow,fast --samples 0 -j 2` (schematic, no mismatch, l = 1 µm tails), and the same with `signoff/crossings.toml` for the crossings.

| Corner | Code | Frequency | I/Q error | Duty | Tank amplitude | Buffer swing | Receiver capacitance | I less Q | CPU |
|---|---|---|---|---|---|---|---|---|---|
| tt | 4 | 4.059 GHz | 0.10° | 49.98 to 50.02 % | 0.464 V | 0.534 V | 29.99 fF | −0.092 fF | 59 s |
| slow | 5 | 4.070 GHz | 0.09° | 49.98 to 50.02 % | 0.355 V | 0.436 V | 32.32 fF | −0.103 fF | 57 s |
| fast | 4 | 4.040 GHz | 0.07° | 49.99 to 50.01 % | 0.552 V | 0.608 V | 28.67 fF | −0.085 fF | 48 s |
| slow_cold | 4 | 4.033 GHz | 0.14° | 49.97 to 50.03 % | 0.425 V | 0.545 V | 29.41 fF | −0.085 fF | 53 s |
| fast_hot | 5 | 4.138 GHz | 0.09° | 49.99 to 50.01 % | 0.388 V | 0.472 V | 32.76 fF | −0.112 fF | 50 s |

The CPU time is that of the one ngspice run, on a machine shared with other runs. Without mismatch the error is what remains of the start, and the duty cycle is 50 % within 0.03 %.

The I and Q receivers differ by 0.12 fF a node at most, about 0.005 % of the 2.1 pF tank, against the 0.4 % that costs about 2°. Under mismatch the difference spreads to −0.52 to +0.43 fF (20 samples at slow), still 0.02 % of the tank.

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

## Calibration checks in place of the 8 ns rerun

On the re-centred tank every calibration tap at tt and fast missed the 4 ns test, so each ran twice, for 4 and then 8 ns, and a qvco sample took 446 to 605 CPU seconds (CI-like run of commit 81d530e). Read back from the 8 ns runs of that run's 60 samples, most taps passed the test by 5 ns (52 of 60 long runs at tt and at fast, 51 of 57 at slow), code 15 by 6 to 7 ns, and none needed all 8 ns. Where a tap passed at 5 ns, its frequency lay within 0.5 to 1.0 MHz of the 8 ns value at fast (still rising) and within 1.8 MHz at slow; a count is 3.9 MHz and half a band step about 19 MHz.

The run now pauses at each check and goes on from where it stopped, so a tap costs the time it takes to settle and no more. `signoff sim signoff/qvco_core.toml core --corner fast` on the drawn core: every tap but code 15 settled by 5 ns, code 15 by 8 ns; band 5, lock at 0.9595 V against 0.9518 V, frequency error 1.31 against 0.30 MHz, core_iq_error 0.0288° against 0.0285°, and 317 CPU seconds against 655 in the run of commit 81d530e.
