# vctrl_monitor: thresholds follow vdd

The block has no absolute reference, so both thresholds are taps of a 36-unit kit poly divider, 8/36 of vdd for `low` and 28/36 for `high`. They are 0.40 V and vdd - 0.40 V at 1.8 V, and move by 2.2 % of any supply change. At 1.71 V `low` asserts at 0.376 V and `high` at vdd - 0.383 V, both still inside the pump's compliance window of 0.35 V to vdd - 0.35 V. At 1.89 V they are 0.416 V and vdd - 0.424 V (`benches/blocks/vctrl_monitor_thresholds.spice`).

While a flag is asserted its reference moves one unit (50 mV at 1.8 V) towards the centre, which gives the hysteresis without touching vctrl.
