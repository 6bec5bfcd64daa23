# Loop bench: operating points that fell back on a transient op

When gmin stepping and source stepping both fail, ngspice prints "Note: Transient op started" and "Note:
Transient op finished successfully", takes the end of a short transient as the operating point and goes on with
exit status 0. That state need not be a DC solution and may drop `.ic`. The command benches' log scan did not
count it, so two loop bench runs went on from such a state:

- At fast the transistor cycles' operating point fell back. The switched-out bank nodes of the core were left at
  0.51 to 0.62 V instead of their DC 0.92 V, the oscillator ran 3.5 MHz slow, and the cycles' model step error
  read 19.9 %.
- At ss, 1.89 V, −40 °C with high R and C (slow_cold of `signoff/crossings.toml` at vdd 1.89) the settling
  run's operating point fell back and dropped the `.ic`, and the bench stopped on "vctrl starts at 0.3800 V,
  not at the preset 1.0912 V".

## The fallback is a failure

`vigiq/spice.py` now counts the "Transient op started" line as a failure in every log and every pipe-session
batch, whatever stepping completed before it, so a run that falls back fails under its deck's name, for
example `cycles_op: ngspice failed (Note: Transient op started: gmin and source stepping failed)`. Every command
bench that uses `vigiq/spice.py` gets the check. In the CI-like run of commit 81d530e, no log in its build folder had "Transient op started"
when it was last read (`grep -rl`), with the tuning, qvco, startup, divider and model benches ended at tt, slow and
fast, the core bench, and the tuning, stress and divider benches at the crossings; the pump, stress, pump_match
and loop benches of `signoff/vigiq.toml` had not ended.

## Operating points from an op pass

In the cycles' deck at fast it is the charge pump that makes the operating point hard. Without the pump the op
converged by dynamic gmin stepping in 3 s of CPU. Without the PFD alone, or the monitor alone, it still fell
back. No solver setting helped the op of the whole deck: `itl1=1000 itl6=200 gminsteps=200`, `gminfactor=2`
with `itl1=500`, `gmin=1e-10`, the sparse solver instead of KLU, and the deck without `rshunt` all fell back.

Every deck of the loop bench now starts from an op pass of the same deck (`spice.run_from_op`, files
`NAME_op.sp` and `NAME_op.log`). The op pass keeps the netlist and options, holds each node that the deck's
`.ic` sets with a voltage source at its value (as the transient's own operating point holds it), replaces the
analyses with `op` and prints every node voltage. These become `.nodeset` lines of the real deck, except for
the `.ic` nodes, branch currents and the devices' internal nodes. The real deck's operating point must
converge from its nodesets or by its own stepping, and every pass fails on a fallback like any other run. The
`.ic` presets of vctrl and cp_out stay where they were.

The first version of the op pass left the `.ic` nodes free. At fast the settling deck's op then failed from
those nodesets, because the pump node and vctrl sit elsewhere without the presets, and its transient op had
run for 15 minutes of CPU when it was stopped. The same deck without nodesets converges by true gmin stepping.
With the `.ic` nodes held in the op pass, the op pass converged by true gmin stepping, and the settling deck's
op then converged from its nodesets with no stepping.

At fast the cycles' op pass fell back too, at first, and left the bank nodes at 0.62 V. The cycles' own
operating point then converged from those nodesets with no stepping and put the bank nodes at 0.9208 V, but a
bench log still showed the transient op. So every pass now fails on the fallback, and a deck that holds the
charge pump first gets a pre-pass without it (`NAME_pre`, `OP_FIRST` in `vigiq/loop.py`). The pre-pass
converges by dynamic gmin stepping, its node voltages seed the op pass, which then converges by true gmin
stepping, and the op pass seeds the run. The three passes of the cycles at fast take about 60 s of CPU, the
other op passes a few seconds each.

`.options rshunt=1e12` (`PRESET_OPTIONS`) stays. With it the cycles' op at fast converges from its nodesets
with no stepping in 12 s of CPU. Without it, it needed true gmin stepping, which also converged, in 34 s.

## The pump bench

Once the fallback failed every run, the pump bench failed at fast: its deck with vctrl near the top of the
window (`pump_top_zero`, 1.44 V) fell back even with its `.ic` nodes held, because the op pass held `cp_out` and
`cp_in` with two sources that the pump's 0 V current meter joins, a loop of voltage sources. The op pass now
holds each `.ic` node through 1 ohm. Even so, the whole deck defeats both kinds of stepping there, and the
pump deck gets the same pre-pass without the pump as the loop bench. On that deck the pre-pass converged by
dynamic gmin stepping and the op pass by true gmin stepping, and the run converged from their nodesets.

## The first fb edge

The first fb edge after the divider's release comes through stages that start from reset. In the cycles at
fast it came 133.1 ps after its tank edge, and the ten edges after it came 139.1 to 139.3 ps after theirs. The
model comparison took that 6 ps as part of the step. The bench now reads that shift (`first_edge_shift_ps`:
the first edge's delay from the last rising tank edge less the median delay of the later edges). The model's
step is now the steady edges' phase at the first reference edge, `first_error_ps` less the shift, and the
comparison is taken as a share of that step (`step`, a new argument of `measure.step_error`). The shift still
goes through the first pump pulse, so the model gets it as drift on the first edge alone, and its first error
is the measured one (`loop.cycles_model`).

That makes the cycles' figure larger, not smaller. The fast run below gives 4.86 % with the shift and would
give 2.95 % with it taken as part of the step. At slow_cold at 1.89 V the figures are 6.15 % and 5.21 %. Both
are read from the same run folder with `loop.first_edge_shift` returning zero. So the early edge had hidden
part of the model's miss on the cycles.

## Runs

| Figure | fast | slow_cold at 1.89 V |
|---|---|---|
| step_error_pct | 8.31 % | 11.47 % |
| step_error_settling_pct | 8.31 % | 11.47 % |
| step_error_cycles_pct | 4.86 % | 6.15 % |
| step_error_cycles_without_drift_pct | 48.58 % | 43.83 % |
| first_error_ps, first_edge_shift_ps | −202.8, −6.0 ps | −203.8, −10.2 ps |
| lock_error_ps, static_offset_ps | 1.92, −4.13 ps | 1.99, −14.44 ps |
| vctrl preset, vctrl settled | 0.9785, 0.9787 V | 1.0912, 1.0917 V |
| vctrl excursion, pump window margin | 53.2, 513.8 mV | 47.7, 406.9 mV |
| count_errors, wrong_corrections | 0, 0 | 0, 0 |
| band code, trim code, Kvco | 1, 16, 148.5 MHz/V | 1, 16, 155.7 MHz/V |
| icp measured, from the table | 290.8, 252 µA | 238.0, 252 µA |
| power_mw | 38.38 | 32.13 |
| CPU: tuning, settling, cycles, free (with their op passes) | 104, 808, 377, 56 s | 110, 767, 316, 55 s |
| total CPU, wall | 1378, 866 s | 1276, 829 s |

- fast: signoff sim of the loop bench at fast on commit 039134e (`signoff sim signoff/vigiq.toml loop --corner
  fast -j 3`). The cycles' op pass fell back, and the settling, cycles and free runs reached their operating
  points from their nodesets with no stepping. No log but the cycles' op pass has "Transient op started".
  `model_agreement` was met with 8.31 %.
- slow_cold at 1.89 V: the loop bench at slow_cold with vdd 1.89 on commit 039134e, run once outside CI from a
  scratch copy of `signoff/crossings.toml` with the loop bench added (`build/crossings_loop.toml`, `signoff sim
  build/crossings_loop.toml loop --corner slow_cold --at vdd=1.89 -j 3`). vctrl started at the preset 1.0912 V
  in both the settling run and the cycles. The settling op pass converged by source stepping, the cycles' op
  pass by true gmin stepping. The settling and free runs converged from their nodesets with no stepping. The
  cycles' own op needed true gmin stepping, which completed with the bank nodes at 0.931 V, as in its op pass.
  No log has "Transient op started" (nor any op pass).

The fast settling deck of that run, run once more by hand without its nodesets as before this change (its op
by true gmin stepping, with signoff's `.spiceinit`), gave a settling step error of 8.27 % against 8.31 %, a
lock error of 1.64 against 1.92 ps and a static offset of −5.23 against −4.13 ps. Its operating point differs
from the seeded one only in the PFD's `late` flag (0 against 1.89 V), and by less than 50 nV elsewhere. So
the nodesets do not move the settling figures beyond the solver's scatter, and the 9.5 % of the CI-like run of
commit d6451f9 against 8.3 % here does not come from them.

The CI-like run of commit d6451f9 took 112, 831, 406 and 62 s for the tuning, settling, cycles and free runs
at fast, so the op passes leave the bench's CPU about where it was.

## The settling run at slow in CI

In the CI-like run of commit 81d530e the loop bench's settling deck at slow fell back on the transient op
(`settle.stderr`: dynamic gmin, true gmin and source stepping failed), although its op pass had converged by
true gmin stepping; the seeded run's nodesets did not bring its own op. So the loop bench fails at slow on
that commit, as a fallback must. The fix gives the run the op pass's node voltages as `.ic` instead of
`.nodeset` (the same nodes: not the deck's own `.ic` nodes, branch currents or devices' internal nodes), so
that ngspice holds every node at the op pass's solution while it solves its own operating point.

What was run: the settle deck of that run folder twice, cut to 0.2 ns, outside signoff and without signoff's
`.spiceinit` (so without its compatibility mode): with the nodesets it failed every kind of stepping as in CI;
with the same values as `.ic` it converged by dynamic gmin stepping, with no transient op. The settling and
cycles decks of the same run at tt, slow and fast, each cut to 0.2 ns and run the same way with their
nodesets as `.ic`, all reached their operating points with no transient op: both settling decks at tt and
slow by dynamic gmin stepping, the fast settling deck and the three cycles decks at once. No whole bench and
no CI-like run has run with the change yet, so whether it holds the figures at tt and fast, where the
nodesets converged, is not shown.

The CI-like run of commit 1409824 then ran the whole loop bench with the change at tt, slow and fast: no log of
that run shows a transient op, every loop row was met (lock 1.26, 0.95 and 3.08 ps; model step error 7.8,
6.4 and 8.7 %; power 30.2 mW at tt), and the figures at tt and fast lie near those of the earlier runs (the
cycles' step error at fast 8.7 % against the 19.9 % that the fallback gave).
