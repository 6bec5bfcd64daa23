# Logic bench: where the drift case looks at vctrl

The first `drift_to_rail` case checked that vctrl was above the high threshold (vdd minus 0.4 V) when `locked` fell.
It read 1.191 V and failed, although the loop had tracked the drift up to 1.397 V and the monitor had flagged it
(run `python3 benches/logic/run.py drift_to_rail`, with a trace of vctrl every 250 cycles). By the time the bench saw
`locked` low, `cal_hold` had already connected vctrl to the middle tap through about 7 kohm, and the 1.4 pF on vctrl
follows that in about 10 ns.

The case now records the cycles at which the monitor's high flag is up while the loop is locked, and checks that the
flag came before lock ended. It passes, and the band moves from 4 to 3.
