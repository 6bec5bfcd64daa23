# Monitor flag at an end band code

The first sequencer answered a `low` or `high` flag while locked by stepping the band towards the centre and
recalibrating, and it clamped the step at codes 0 and 15. At code 0 with vctrl above the high threshold the clamped
step gave code 0 again, so the loop left lock, recalibrated onto the same band, relocked and was flagged again,
about every 320 us. Each round drops the clocks out of lock for nothing.

The case `monitor_at_end_code` of the logic bench shows it. Its plant ends band search at code 0, 40 MHz below
4.0 GHz at the middle tap, and then drifts 44 MHz lower, so vctrl settles at about 1.42 V with the loop still
inside the pump's window. With the first sequencer, `locked` fell 20 cycles after the flag and a recalibration
followed (`python3 benches/logic/run.py monitor_at_end_code` on a scratch copy with that sequencer).

The fix is that the monitor steps the band only when a code is left in that direction. At an end code the loop
stays locked and the flag stays visible to the monitor. The same case now passes: the loop stays locked for
8192 cycles with the flag high and no recalibration. `model/rules.py` has the same rule in `monitor_step`.
