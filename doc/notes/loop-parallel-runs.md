# Loop bench: runs side by side

The loop bench used to run its ngspice decks one after another, about 1250 s of one core a corner, and its
three corners start last in a CI run. It now keeps up to three runs going at once (`LOOP_WORKERS`, default 3,
each run with one thread). Every result is read back by the name of its run, in the order that the bench
asks for it, so no figure depends on which run ends first. A failed run stops the bench with the run's name,
and the runs still going are killed.

## What runs beside what

| Step | Runs at once |
|---|---|
| band search | the code that the rule asks for and the codes that it may ask next |
| calibration | the low and high taps at the chosen code |
| after the fit | transistor cycles, free run, varactor fit, then the vctrl capacitance and the settling run |
| after the settling run | filter fit, while the cycles finish |

The band search is a successive approximation, so each step depends on the last count. We still let the
controller's own rule (`rules.band_search`) decide, one count at a time, and use idle workers only to run
ahead. When the rule asks for a code that has not run, the bench feeds the rule a count above and one below
the target for that code and notes which code it would ask next in each case, and starts those too. For
example, after codes 0, 15 and 8 have been counted and the rule asks for code 4, codes 4, 6 and 2 start
together, and one of 6 and 2 is never read. Each count depends on its own code alone, so the rule sees
exactly the counts that it would see one run at a time. On the integrated tree at tt and slow the band search
and calibration took four rounds of runs instead of eight, for one run more (code 2, never read).

The transistor cycles used to start from the settling run's final vctrl. They now start from the lock point
of the fitted tuning curve, which is the vctrl where the settling run's behavioural oscillator runs at
4.0 GHz, so they no longer wait for that run. In the CI run of commit 3514202 the two differed by 0.04, 0.02
and 0.10 mV at tt, slow and fast (`vctrl_preset_v` against `vctrl_settled_v`), about 13 kHz at most.

A run's CPU time is now read from its own process when it ends (`os.wait4`). The old difference of
`RUSAGE_CHILDREN` would have counted every run that ended meanwhile.

## Wall time at tt

| Run | Workers | Wall | CPU |
|---|---|---|---|
| commit 3d83ac1, bench before this change | 1 | 1258 s | 1249 s |
| the same tree, new bench files (free run and gate network included) | 1 | 1242 s | 1243 s |
| integrated tree, new bench files, machine at a load of 12 to 16 | 3 | 1475 s | 1832 s |

All three are `signoff sim` runs at tt on the schematic. A run with three workers on the copy of commit 3d83ac1
was stopped, to leave the machine's cores to the integrated tree's fast corner, so we have no wall time of
our own bench on an idle machine. From the CPU of each run in the second row, the longest chain is four rounds
of tuning runs (57 s), the capacitance (2 s) and the cycles (518 s), which the settling run and the filter fit
(485 s) run beside. That puts the bench at about 10 minutes a corner with three free cores. On a loaded machine
each run gets less than a core, and the CPU that ngspice reports grows with it (cycles 518 s alone, 796 s in
the loaded run).

The integrated tree's fast corner, which had most of the machine for its cycles, took 918 s of wall for
1766 s of CPU (schematic, three workers).
