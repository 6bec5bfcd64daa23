# Loop bench: model against transistors on the phase step

The loop bench compares the phase-domain model's step response (`model.loop.step_response`) with the phase
error of both its runs, reference edge by reference edge, after taking out the settled offset of the settling
run. The figure is the largest difference as a share of the step, for each run (`step_error_settling_pct`,
`step_error_cycles_pct`), and `step_error_pct` is the larger one. The model gets the bench's own Kvco at the
lock point (slope of the fitted tuning curve), the varactor load on vctrl, and the filter as the model bench
reads it (R1, C1, C2, R3 and C3 fitted to the AC impedances of the filter with the pump and monitor on it).

## Pump current

The trim table gives the design's current, 131 µA at trim 10 at tt. The settling run's pump delivered 156 µA
for each second of phase error over the first eight cycles (least squares of charge against error, loop bench
at tt, schematic, scratch run at 21:18). With the table's current the settling run missed the model by 21 %,
and with the measured one by 15 %, both at the overshoot near cycle 36. The model therefore takes the measured
current (`icp_ua`), and the table's current and the comparison made with it are printed beside it
(`icp_table_ua`, `step_error_*_table_current_pct`).

## Transistor cycles

In the same run the transistor cycles closed the 0.2 ns step much faster than the model, and differed from it
by 31 % at the last cycle. The oscillator in the cycles ran below the fitted curve: 3.9893 GHz at 0.8007 V
over the last three cycles, where the tuning runs' curve gives 3.9956 GHz, about 6 MHz low. These do not
explain it, each checked on a 16 ns tuning deck at tt (code 4, middle tap):

| Change | Frequency |
|---|---|
| tuning deck as the bench runs it | 4.01699 GHz |
| divider released and running | 4.01703 GHz |
| PFD, pump and monitor kept, pump off, PFD reset by one edge | 4.01695 GHz |
| the same with the pump on | 4.01727 GHz at 1.8 mV higher vctrl |

A slow drift of the oscillator's bias is not it either, since a 90 ns tuning run followed its vctrl to
within 1.3 MHz. What the cycles add is the PFD and pump switching every reference cycle next to a shared bias,
so the cycles run now saves `vcm` and `ibias` to look for it. At 6 MHz the phase ramps by 12 ps a cycle,
which over ten cycles is most of a 0.2 ns step, so the cycles comparison stays marginal until the oscillator
in the cycles matches the tuning runs to about 1 MHz.

In the loop bench runs at 22:50 (schematic, filter without its own C2 and C3) the settling run met the model
within 4.1 % at tt, 8.6 % at slow and 6.5 % at fast. The cycles differed from it by 16.5 % at tt, 38.4 % at
slow and 21.2 % at fast, each at the last cycle. At slow the cycles' phase error stayed near -205 ps for all ten cycles while the pump took about
10 fC a cycle off vctrl, which is again an oscillator running off the fitted curve.

The comparison is skipped with a message, and `model_agreement` has no figure, when the model bench's filter
fit fails. That happened at slow in the run of 22:23 ("the filter fit misses the AC run by 0.079"), after the
filter lost its own C2 and C3.

In the CI run of commit 3514202 (0.2 ns step with fb early, filter of the second revision, trim from the rules
with `TRIM_TARGET` 96) the model met the settling run within 4.8, 9.8 and 6.8 % and the transistor cycles within
12.3, 12.9 and 18.5 % at tt, slow and fast, so `model_agreement` held at every corner with 1.5 points of margin
at fast.

## Oscillator drift in the cycles

The offset in the cycles was the transistor oscillator itself, which is still settling from its start-up
during the ten cycles. We read its frequency in 4 ns windows of that CI run's cycles at fast and set it against
the fitted tuning curve at the same vctrl. It ran 0.3 MHz above the curve at 10 ns, 2.2 MHz at 30 ns and
4.5 MHz at 86 ns. Two things move it. The pass gate cannot hold vctrl against the charge that the varactors
shed at start-up, so vctrl reached the first reference edge at 1.049 V against a preset of 1.025 V. The
varactor gate nets (19 kOhm into 1.6 pF of coupling, about 35 ns) also relax from the start-up through the
whole run. Neither is in a model that starts in lock at the fitted curve.

The bench now measures that drift in a third run beside the cycles, the free run. It is the tuning runs'
deck (no PFD, pump, monitor or divider) with the filter on vctrl instead of a tap, started with the cycles'
preset, kick, hold and release. The phase that its oscillator builds up against 4.0 GHz from the cycles'
first reference edge (`free_drift_ps` at the last one) is added to fb in the model, which is linear, so the
pump acts on the sum (`drift_response`). The pump is left out because its leakage at zero error is already
balanced by the static offset that the comparison takes out. The free run costs 85 to 90 s of CPU on a quiet
machine and runs beside the cycles.

The cycles' model also gets the varactor gate network as the model bench fits it at the lock point
(`Runs.varactor_parameters`, pole and zero at 1.79 and 1.95 MHz at tt on commit 3d83ac1), since the cycles
have the real varactors. The settling run keeps the plain model, because its behavioural oscillator has
only `cvar` on vctrl.

Free runs made by hand at the CI run's code, trim and preset, against that run's cycles (schematic), gave:

| Corner | Without drift | With drift |
|---|---|---|
| tt | 12.3 % | 3.1 % |
| slow | 12.9 % | 4.4 % |
| fast | 18.5 % | 3.3 % |

With the gate network fitted at tt as well, the tt figure was 2.7 %.

The loop bench at tt on a copy of commit 3d83ac1 with the new bench files (schematic, one run at a time) gave
2.7 % for the cycles with drift and gate network, 15.3 % without the drift, and 4.8 % for the settling run,
so `step_error_pct` is now set by the settling run. The cycles' own figures moved by 0.1 ps at most
(`last_error_ps` -141.72 to -141.62 ps), because they now start from the fitted lock point, and every other
figure was unchanged.

The integrated tree's figures are in the note on the loop bench on the integrated tree.
