# Loop bench: phase step of 0.2 ns, placed after the first fb edge

The first loop stepped the phase by 0.5 ns. With the larger C1 of the revised filter that step moves vctrl by
about 0.3 V, and a lock point 0.2 V off the middle of the range then clips at the pump's window and trips the
monitor, which the linear model cannot follow (design review of the revised plan, case 21). Both runs now start
with fb 0.2 ns ahead of ref. The bench prints vctrl's largest excursion from its settled value in the
settling run (`vctrl_excursion_mv`) and the smallest margin of the pump node to its window, 0.35 V from each
rail, over both runs (`pump_window_margin_mv`). In the loop bench runs at 22:50 (schematic) they were 36 mV and
442 mV at tt and 18 mV and 386 mV at slow.

The transistor cycles used to need a separate 14 ns run of the whole chip (144 s at tt) to find the first fb
edge after the divider's release, so that the reference could be placed against it. The cycles run now does
it in one pass. ngspice stops at the first fb edge, `alter` moves the reference source's delay to 0.2 ns after
that edge, and the run resumes. A positive step (fb late) cannot be done that way, because the reference edge
would have to come before the fb edge that places it, so both runs use an fb that is early.

The first try of the settling run's measurement dropped the step cycle itself. The check that a cycle is
whole (half a period on each side of its reference edge) failed for the first edge at 2 ns, and the bench
stopped with "the first reference edge has no fb edge within half a period" (loop bench at tt, schematic,
scratch copy of the tree). A cycle now only needs half a period after its edge, and its charge window starts
no earlier than the waveform.

The oscillator's start-up also moved the preset. In the cycles run at tt vctrl rose from 0.821 V to 0.860 V
within 2 ns of the kick, as the varactors' charge changed with the growing swing, and was still 0.849 V at the
first reference edge, some 28 mV (about 5 MHz) off. A bench-side pass gate of kit transistors now holds vctrl at
the preset until the divider's release at 6 ns.
