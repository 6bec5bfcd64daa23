# CI time on a slower machine

## What failed

The landing CI of commit d58703f stopped at its 7200 s. By then `signoff/crossings.toml` and
`signoff/qvco_core.toml` had passed (the core's rows in 678 s, its planted fault in 915 s), and
`signoff/vigiq.toml` had begun its rows. The CI-like run of commit 81d530e on this machine had shown the same
shape: crossings in about 27 minutes from the start of `.ci/run`, the core in about 21 more, and the rows of
`signoff/vigiq.toml` still running after 125 minutes.

The machine is slower than the one on which the project's CI once took 64 to 73 minutes:
`signoff sim signoff/vigiq.toml logic`, whose RTL and bench have not changed, took 6 minutes 14 seconds of
wall time here (330 s on the machine of the CI-like run of commit c2c5c1b, and the bench itself 138 to 149 s
of one core in the runs of commits c2075d2 and d6451f9).

## Where the CPU went

CPU seconds of one core, summed over the corners, in the CI-like run of commit 81d530e (the commands' own
counts of their ngspice runs; for the start-up, divider, pump_match and flow benches, the spans of their run
folders' files). The loop bench had not ended at any corner; its settling run alone took 1531 CPU seconds at
tt (27,272 time points at the 50 ps step limit) and its transistor cycles 809.

| Bench | CPU seconds | Share of what was counted |
|---|---|---|
| qvco, 60 samples | 28,141 | 45 % |
| pump | 6,614 | 11 % |
| startup, six runs | about 4,890 | 8 % |
| stress at the crossings | 4,113 | 7 % |
| model | 3,587 | 6 % |
| stress | 3,113 | 5 % |
| tuning at the crossings | 2,478 | 4 % |
| tuning | 2,178 | 3.5 % |
| flow | about 2,190 | 3.5 % |
| core (`signoff/qvco_core.toml`) | 1,680 | 3 % |
| pump_match | about 1,660 | 3 % |
| divider | about 1,230 | 2 % |
| logic | about 600 | 1 % |

That is about 62,500 CPU seconds without the loop bench (shares of that sum). signoff's planted faults run their rows again at
every corner of the row: the start-up fault six start-up runs, the model fault three model runs, the divider
fault three divider runs and the core's fault three core runs. On eight cores the whole comes to well over
the 120 minutes at which CI stops.

## What was changed

- **Calibration checks.** Each calibration tap of the qvco and core benches pauses at 4, 5, 6 and 8 ns and
  goes on only while it has not settled, in place of a 4 ns run and a fresh 8 ns run (note on the qvco bench,
  section on the calibration checks). `signoff sim signoff/qvco_core.toml core --corner fast`: 317 CPU seconds
  against 655, core_iq_error 0.0288° against 0.0285°.
- **Kick 0 first.** The start-up bench runs kick 0 alone, which measures the tank period, and kicks 1 to 7 in
  a second deck only when kick 0 started the right way round. The figures do not change:
  `signoff sim signoff/vigiq.toml startup --corner slow` printed the same kick lines as the run of commit
  81d530e at both temperatures, in 75 + 507 and 71 + 443 CPU seconds against 697 and 633. With the planted
  fault `startup_readout_inverted` applied to a copy, the same command at fast printed `kicks_run = 1` and
  `reversed_starts = 1` at both temperatures, missed the row, and took 2 minutes 14 seconds of wall time.
- **The core beside the crossings.** `make signoff` runs `signoff/qvco_core.toml` beside
  `signoff/crossings.toml`, since the core's three corners and then its planted fault keep only three cores
  busy, and runs `signoff/vigiq.toml` after both.

## Levers looked at and not taken

- The loop bench's settling deck, cut to 0.1 us and run outside signoff on the deck of the run of commit
  81d530e at tt: 94 and 111 s with its `.probe i(xcp,5)` against 68 and 80 s without it (two pairs, each run
  side by side on a loaded machine). Run again three side by side on an idle machine: 62 s with the probe,
  45 s without it (2266 time points against 2327), and 64 s with a 0 V source in series at the pump's output
  in its place. The probe gives the pump current that the model comparison reads, and the series source costs
  as much, so the probe stays until another reading of that current is found and checked.
- The same deck with a 100 ps step limit in place of 50 ps took 107 s for 1460 time points against 2327, so a
  looser limit costs more.
- The tuning bench's 8 ns runs: read back at 5 ns, the runs that pass its settling test there lie up to 20 MHz
  from their 8 ns value at tt and at fast_high_passives, so a shorter run would move the band edges.
- A stronger calibration kick (1.15 pC against 0.95 pC) on the core at fast still left most taps settling
  by 5 ns, so it was not kept.

## The run with these changes

The CI-like run of commit 1409824 on a clean clone passed `signoff/crossings.toml`, `signoff/qvco_core.toml`
and `signoff/vigiq.toml`, caught all five planted faults (the start-up fault's six runs each printed
`kicks_run = 1` and `reversed_starts = 1`), and `.ci/run` exited 0 after 146.2 minutes: over CI's 120.

- Crossings and core side by side: about 28 minutes with the build and tests (crossings' rows 1566 s against
  1429 s alone in the run of commit 81d530e; the core's rows 930 s and its fault 403 s).
- qvco: 14,679 CPU seconds for the 60 samples against 28,141; the sample at tt 294 s against 501.
- The rows of `signoff/vigiq.toml`: 6357 s. The qvco samples held the cores until about 37 minutes into the
  configuration; the loop bench, whose rows come after the model's and pump's in the locked table, started
  50 minutes in and ended last at fast after 55 minutes (settling run 2205 CPU seconds, 1574 at tt). From about
  11:05 (the run's clock) only the loop, flow and pump_match benches ran, and for the last 11 minutes the
  loop bench at fast alone, so most cores stood idle for the last 20 minutes.
- The four faults of `signoff/vigiq.toml`: 800 s.

So the rows' critical path is now the loop bench, not the total CPU: at the start of the configuration the
cores are full, at the end they are not. The loop's settling run (1.2 us with the pump on transistors) is the
lever that the next cut needs, with its probe cost (above), and after it the pump's runs of 26 ns at a 1.9 ps
step (about 420 CPU seconds each).

## Second round

The run of commit 1409824 left about 62,500 CPU seconds for 8 cores, so the critical path alone could not
bring CI under 120 minutes. These changes cut the CPU, and the configurations now share the cores:

- **The qvco bench's step limit, 4 ps against 2.5 ps.** Every time point of its runs sat on the limit, so the
  CPU goes as its inverse; the lag errors moved by under 0.0002° at tt (note on the qvco bench, section on
  the step check).
- **The pump's legs as one line each.** The 64 unit cells of the pump's legs were 64 subcircuit lines, 256 of
  its 520 transistors. A leg is now one line whose kit devices carry mult and m of its count, which ngspice
  solves as that many devices in parallel and the kit draws with 1/sqrt(mult) of one device's mismatch.
  `signoff sim signoff/vigiq.toml pump --corner tt` gave the same charges and ripples as the run of
  commit 1409824 to the last printed digit (−0.777 and 1.986 fC a cycle at zero offset, 7.47 and 191.39 uV),
  in 207 to 250 CPU seconds a pump run beside two other benches, against 361 to 396 under CI's full load.
  With every group of parallel devices written so, pump_match at tt gave 0.0499 % and 0.8457 mV against
  0.05 % and 0.85 mV, and the settling deck's first 0.1 us at tt had 3090 circuit equations against 4670
  and took 45.5 CPU seconds against 60.8. Written that way, the reference mirrors and the amplifier's devices left the
  loop bench's settling deck at fast without an operating point (gmin and source stepping failed in its op
  pass, with the pump's own node voltages as .nodeset too), so they stay one line a device.
- **The settling run without its probe.** The pump current is read from the settling run's first eight
  cycles alone, so a 74 ns copy of the run carries the probe and the 1.2 us run does not.
  `signoff sim signoff/vigiq.toml loop --corner fast` with the two changes above: the settling run in
  462 CPU seconds and its copy in 71, the transistor cycles in 537, the bench in 1475 (632 s of wall time
  on a machine running two other benches); lock_error 3.19 ps against 3.08, static offset −3.98 ps against
  −4.83, the pump current of the first cycles 341 uA against 347, and model_agreement 8.03 % against
  8.70 % in the run of commit 1409824.
- **The pump's planted fault on the pump_match bench.** The doubled unit cell failed the bandwidth row
  through three model runs; it fails the pump_dummy row through three pump_match runs, a third of the CPU
  (`signoff sim signoff/vigiq.toml pump_match --corner fast` on a copy with the patch: the dummy 1322 mV
  from out). It is now `pump_unit_width`.
- **The configurations at once.** `make signoff` runs `signoff/crossings.toml` and
  `signoff/qvco_core.toml` beside `signoff/vigiq.toml`. The stress bench at the crossings and the core
  bench, whose runs took 831 to 912 s of wall time beside each other before, have longer time-outs (25
  and 15 minutes, doubled by patience).

The CI-like run of commit 124da1f on a clean clone passed all three configurations and caught every planted
fault, and `.ci/run` exited 0 after 115.3 minutes (from 146.2). The core's configuration ended 29 minutes in,
the crossings' 39 minutes in, the rows of `signoff/vigiq.toml` took 6314 s and its faults 562 s. The figures
moved by the numerical amounts above: the worst I/Q error 1.00, 1.46 and 0.95° against 1.01, 1.47 and 0.96°,
lock_error 0.93, 0.64 and 3.19 ps against 1.26, 0.95 and 3.08, model_agreement 7.5, 6.7 and 8.0 % against 7.8,
6.4 and 8.7, core_iq_error 0.073° at tt against 0.072°, and the crossings' figures not at all. CPU seconds,
summed over the corners: qvco 10,330 against 14,679, loop 5,246 against 9,022, pump 4,517 against 5,864,
pump_match 488 against 1,409, core 827 against 1,188.

That leaves under 5 minutes to CI's stop on this machine. The run's last 13 minutes held the flow bench alone:
the locked table puts the flow's rows after the loop's, so it started 77 minutes into `signoff/vigiq.toml`, and
its detailed route runs on one thread (`flow/run.sh` passes `FLOW_JOBS`, 1 by default, as the flow's
`NUM_CORES`). Giving the flow the cores that stand idle by then is the next lever. Run outside CI on an otherwise idle
machine, `signoff sim signoff/vigiq.toml flow` with `FLOW_JOBS=4` and with `FLOW_JOBS=1` (commit ceef645)
gave the same figures (setup slack 0.576 ns, hold slack 0.107 ns, no route violation, 2586 cells) and took
7.3 and 17.8 minutes for the route stage, 9.1 and 19.5 for the whole flow. In CI's run the route stage took
24.6 minutes. The flow bench still runs on one thread in CI, since no CI run has had it on more.
