# Controller: calibration taps that did not bracket the lock point

The loop-gain calibration counts at two taps on the lock point's side of the middle tap, picked from the sign of
the band search's residual. With the taps at 5/12 and 7/12 of vdd, a pair covered only vdd/12 (0.15 V at 1.8 V),
which is 19.5 MHz at 130 MHz/V. A band step of up to 51 MHz leaves the lock point up to 25.5 MHz from the middle
tap, so the chord was taken beside the lock point instead of around it. The loop bench gave a chord 1.13 times
the slope at the lock point at slow (CI run of commit 3514202). The band search's 256-cycle counts resolve 15.6 MHz, so for a lock point
near the middle the residual's sign said little about its side.

Two logic bench cases show it. Their plants lock 23 MHz (0.45 of a 51 MHz step) above and below the middle tap
at 130 MHz/V. On a scratch copy of the controller with the old taps and counts, run with the new cases
(`benches/logic/run.py cold_start_half_step_above cold_start_half_step_below`), both cases failed "counted taps
bracket the lock point". In the first, the coarse counts tied codes 4 and 5 and the search kept code 4 with a
residual of +2, although code 5 was nearer (ideal residuals +1.8 and -1.5). The loop then locked 0.22 V below the
middle, beyond the low tap. In the second, the lock point 0.18 V below the middle also lay beyond the low tap.
The chord over the slope was 1.12 and 1.06.

We moved the taps to 4/12, 1/2 and 8/12 of vdd, so that a pair covers vdd/6, and lengthened the band search's
counts to 1024 cycles (3.9 MHz a count). The span, error and minimum-difference limits were scaled to keep their
frequencies, and `TRIM_TARGET` was re-derived for the doubled count difference and the 12 kohm, 120 pF filter.
The two cases now pick codes 5 and 4 with residuals of -6 and +6, count at mid and high and at low and mid, and
the chord is 1.015 times the slope (logic bench, RTL). The cost is 67 us of band search instead of 16 us.
