# Start-up sequence: the controller's own timing on transistors

The controller raises `en_bias`, waits 4096 reference cycles (3072 when the runs below were made), then raises `en_osc` and `en_rot` together and waits the enable-settle register (64 cycles after reset). It then reads `q_leads` four times, 4 cycles apart, and sets the Q swap only when all four reads agree. `q_leads` passes the controller's two-flop synchroniser, so the pin itself is taken two cycles before each read. An Icarus run of `vigiq_ctrl` with `q_leads` held high gives these times:

| Time | Event |
|---|---|
| 0 | `en_bias` rises |
| 24.576 µs in the runs below, 32.768 µs now | `en_osc` and `en_rot` rise |
| 528, 560, 592 and 624 ns after `en_osc` | `q_leads` taken by the synchroniser |
| 640 ns after `en_osc` | swap set when all four reads were high |

The start-up bench reads at 16 to 28 ns after the edge with the bias already settled, because eight runs of 640 ns do not fit in CI. `make startup-sequence` runs the controller's timing instead, outside CI.

## The run

The target runs `STARTUP_RUN=sequence signoff sim signoff/crossings.toml startup --corner slow_cold --at temp=T` for T = −40 and 125 °C, one after the other, and keeps the logs in `build/startup-sequence/`. Both cases are ss, 1.71 V, high R and C and coil Q 10, so the 125 °C case is the slow corner. The start-up margin is smallest there, since ss gives the least gm, and at 125 °C the tank swing is the smallest of all the cases (1.23 V here against 1.48 V at −40 °C). The circuit is the start-up bench's own (the oscillator section of `spice/vigiq.spice` with its loads), with a 0 V source in the oscillator's supply to measure the core current.

Each case runs three parts:

1. The bias enable edge with the core and the detector off, as the controller has them. `en_bias` rises at 100 ns and the run ends 24.9 µs later (10 ns largest step). Every stack gate net, `vcm`, `vbgn`, `vbgp` and `vbn` is compared with the operating point that the long runs start from.
2. Kick 0 with the bench's timing, which measures the tank period for the kick phases.
3. Kicks 5 and 6 side by side, each a 645 ns transient at 5 ps largest step from that operating point. `en_osc` and `en_rot` rise at 1 ns, `q_leads` is read at the controller's four times, and the swap rises at 640 ns when all four reads are high. clk90 is then measured against clk0 over the last six cycles.

One transient from the bias edge to the reads would need the 5 ps largest step over all 25 µs, because ngspice keeps one largest step for a run. That is about 5 million steps against about 130 000 for a long run here, so the bias edge runs on its own with the core off and the long runs start from the operating point. Part 1 shows that the two states differ by less than a millivolt when `en_osc` rises.

We run kicks 5 and 6 because they were the last to turn to Q lagging I in the start-up bench's runs at slow_cold and at fast and 125 °C (schematic, before the bias and varactor changes), counted from the waveforms as the last cycle in which Q was not 60 to 120 degrees after I. Kick 6 took 3.5 ns at slow_cold and 4.6 ns at fast and 125 °C, and kick 5 came next at slow_cold with 3.4 ns. The other kicks end in the same state sooner.

## Results

Schematic, `make startup-sequence` on the tree with the stacked `vbgp` sink mirror in the bias block and the moved varactor taps in the core.

Bias enable edge (core off):

| Figure | −40 °C | 125 °C |
|---|---|---|
| Peak of the pmos gate nets after the edge | 2.634 V | 2.593 V |
| pmos gate nets within 10 mV of the operating point | 14.85 µs | 16.90 µs |
| nmos gate nets within 10 mV | 2.46 µs | 0.72 µs |
| `vcm` within 10 mV | 0.25 µs | 0.11 µs |
| Largest distance from the operating point when `en_osc` rises | 0.03 mV | 0.55 mV |
| Core current when `en_osc` rises | 2.2 µA | 8.0 µA |

Every net is within 10 mV at least 7.6 µs before `en_osc` rises at 24.576 µs, the wait of these runs. The wait was then raised to 4096 cycles (32.768 µs) to keep about twice the worst settling time, and the runs were not repeated with it; the bias only settles further in the added 8.2 µs. Note that `vcm` is about 0.98 V, so 10 mV is tighter than 5 %. The core current with the core off is leakage, so its 5 % check is made after `en_osc` in the long runs below.

Enable, reads and swap:

| Figure | −40 °C, kick 5 | −40 °C, kick 6 | 125 °C, kick 5 | 125 °C, kick 6 |
|---|---|---|---|---|
| Q after I just after the kicks | 232 degrees | 320 degrees | 190 degrees | 272 degrees |
| Reads at 528 to 624 ns | 0 0 0 0 | 0 0 0 0 | 0 0 0 0 | 0 0 0 0 |
| Reads agree | yes | yes | yes | yes |
| Swap | 0 | 0 | 0 | 0 |
| clk90 after clk0 at the end | 90.0 degrees | 90.0 degrees | 90.0 degrees | 90.0 degrees |
| `q_leads` at its read level from | 3.9 ns | 3.4 ns | 0.9 ns | 1.0 ns |
| Stack gate and bias nets within 10 mV of their final mean | 60.3 ns | 60.6 ns | 11.8 ns | 14.3 ns |
| Core current, and within 5 % after | 2.96 mA, 7.2 ns | 2.96 mA, 7.1 ns | 3.23 mA, 7.9 ns | 3.23 mA, 10.2 ns |
| Largest offset at 16 ns from the final mean (net) | +10.8 mV (`gp_qp`) | +10.8 mV (`gp_qp`) | +6.9 mV (`gp_qp`) | −8.2 mV (`vbgn`) |

Every start ends with Q lagging I, every read is low and no swap is set. The final means are taken over the last 20 ns before the decision. `q_leads` pulses high for a few nanoseconds after `en_rot` rises, as the note on the readout current describes, and is low from 3.9 ns on at the latest. The core current is within 5 % of its final mean after 10.2 ns at the latest.

CPU time of each case, one ngspice process per part:

| Part | −40 °C | 125 °C |
|---|---|---|
| Bias edge | 14 s | 14 s |
| Kick 0 | 49 s | 23 s |
| Kick 5 | 688 s | 532 s |
| Kick 6 | 697 s | 508 s |

## What this means for the start-up bench

The pmos gate nets and `vbgp` have a slow tail after the enable edge. At −40 °C they still lie 10.8 mV above their final mean at 16 ns, the bench's first read, and come within 10 mV only after about 60 ns. The bench's own check, run here on kick 0, counts every net as settled by 7.4 ns, because it extrapolates the last 12 ns of a 33 ns run and a tail of a few hundred nanoseconds looks flat over that span. At 125 °C the largest offset at 16 ns is 8.2 mV. The reads and the rotation at 528 ns are the same as at 16 ns in all four runs, so the bench stands for the controller's reads at these corners. It is this run, not the bench's drift check, that shows it.
