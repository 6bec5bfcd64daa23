# vctrl_monitor: comparator headroom at 0.4 V from the rails

The first cut mirrored every pfet from `ibias`, with 1/1 um loads on the high comparator. `benches/blocks/vctrl_monitor_thresholds.spice` asserted `high` at vdd - 0.46 V with 27 mV of hysteresis, where the divider asks for vdd - 0.40 V and 50 mV.

A pfet_01v8 at the `ibias` current density needs about 1.37 V of gate drive. The high comparator's pfet diode load therefore held the nmos pair's drains near 0.6 V with their gates at 1.4 V, and the pair ran in triode. The low comparator's tail, mirrored from `ibias`, had only 0.2 V left at 0.4 V input.

We gave the high comparator 8/0.5 pfet loads, which run weakly inverted, and built a local pfet bias (`pbias`) from a 5 uA nfet sink into an 8/1 diode, which sets the low comparator's tail and second-stage load with about 0.1 V of saturation voltage. The assert points now sit within 5 mV of their divider taps at typical, slow and fast and at both crossings, and the release points within 10 mV.
