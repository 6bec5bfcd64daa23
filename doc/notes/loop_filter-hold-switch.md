# loop_filter: hold switches near mid supply

The first hold switches were standard transmission gates (nfet_01v8 4 um, pfet_01v8 8 um, l = 0.15). `benches/blocks/loop_filter_switches.spice` showed 2.8 kohm at typical with the switch at 1.0 V, which is half of R3.

Both halves run close to threshold there. The nfet's source sits 1 V above its body, which lifts its threshold to about 0.8 V, and the pfet needs about 0.9 V of gate drive at this length.

We made the nfet half `nfet_01v8_lvt` and widened the gate to 16 um and 32 um. Over the tap range (0.6 to 1.2 V) the switch is now at most 374 ohm at typical, 398 ohm at slow and 286 ohm at fast. At slow and cold (ss, 1.71 V, -40 C), a crossing outside the sign-off corners, it still reaches 5.9 kohm near 1.05 V. The taps stay exact there, because no DC current flows, but the high tap settles in 10.4 us instead of 6.2 us (`loop_filter_taps.spice` at that crossing).
