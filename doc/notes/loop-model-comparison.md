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
12.3, 12.9 and 18.5 % at tt, slow and fast, so `model_agreement` holds at every corner. The oscillator offset in
the cycles is not explained yet, and the fast corner keeps only 1.5 points of margin.
