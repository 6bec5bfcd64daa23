# loop_filter: leakage of the hold path in lock

With `cal_hold` low the ladder has no path to either rail, and the first cut left the tap select switches steered by `cal_sel` alone. The header's leakage pulled the ladder to about vdd - 0.02 V, and the selected tap switch carried it onto the shared hold bus. The hold switch's pfet then saw almost no gate overdrive against that bus, and leaked 0.95 nA into each of `in` and `vctrl` at slow (ss, 1.71 V, 125 C) and 22 nA at fast process and 125 C.

We now select a tap only while `cal_hold` is high, so that in lock two off switches sit in series between the ladder and the filter, and we made the select switches 0.5 um long to cut their own subthreshold current. `benches/blocks/loop_filter_switches.spice` now shows the filter drawing 35 to 56 pA from each node at both 125 C runs, which is junction leakage to vss. The longer select switches cost about 1 us of settling on the high tap at slow.
