# Stress and pump benches: runs side by side

## What failed

In the CI-like run of commit 57d94f3 the stress bench timed out at all four crossings of
`signoff/crossings.toml`: signoff stopped it after its 15 minutes, in the eighth of its eight cases
(`fall_together`). The bench sized its pool from `OMP_NUM_THREADS`, which signoff sets to 1 as ngspice's
thread count, so it ran its cases one after another. At slow_cold the start case took 190 s and each of the
four band cases 120 to 175 s of wall time, against about 40 s a case in the CI-like run of commit d6451f9
(323 CPU seconds for the eight).

Two causes add up. The machine that ran it is slower: the logic bench, whose RTL and bench have not changed
since commit d6451f9, took 330 s of one core alone (`signoff sim signoff/vigiq.toml logic`) against 149 s in
that run, about 2.2 times. The rest was not traced: the re-centred tank (1.02 nH, larger bank capacitors,
1.5 um pull-downs) was checked on one case at slow_cold, 15 ns of `band0_low`, with the extracted core's
capacitors removed, the pull-downs back at 0.42 um and the coil back at 0.55 nH a half, and each ran within
10 % of the unchanged deck (24.5 s), with the same 3039 time points.

## Fix

The stress bench keeps three ngspice runs going (`STRESS_WORKERS`, 1 to 3, default 3, one thread each), as the
loop bench does. Its results keep the cases' order, so no figure depends on which run ends first. At
slow_cold on the schematic (`signoff sim signoff/crossings.toml stress --corner slow_cold`, commit 57d94f3 with
the change) the bench took 5 minutes 50 seconds of wall time and 15.5 minutes of CPU, and gave 1.7999 V.

The pump bench had the same shape: after the calibration it searched the static offset at the lock point and
then, one run after another, at the top of the vctrl window, about 808 CPU seconds a corner in the run of
commit d6451f9 against its 30 minutes. The two searches are independent once the band, trim and lock point
are known, so they now run side by side, one ngspice thread each; only the top's search runs the oscillator.

Neither change alters a deck or a figure; the CPU that they take is the same, and only the wall time falls.

## The time-outs on a slower machine

The CI-like run of commit c2c5c1b, with both changes, passed `signoff/crossings.toml` (the stress bench took
about 700 s of wall time a crossing, three runs at a time, under a load of 16), but the core bench of
`signoff/qvco_core.toml` passed its 10 minutes at tt and fast. On the re-centred tank every calibration tap at
tt and fast is unsettled after 4 ns and reruns for 8 ns (`calibration_5_mid_long` and the rest), so the core
and qvco benches take more CPU than the machine's slowdown alone explains: the qvco bench took 446 to 578 CPU
seconds a sample at tt in the CI-like run of commit 81d530e, against 154 in the run of commit d6451f9.

The bench limits were set on the faster machine, so each configuration now doubles signoff's time-outs
(`patience = 2`), and the benches' own session limits were raised to match: 20 minutes for the core bench's
session, 30 for a qvco sample's and 60 for the loop bench's settling run. No figure and no row changes with
them; only a run that would have been stopped now ends. The longer calibration and the CI time are open
(`ci_time`).
