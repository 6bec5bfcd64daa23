# loop_filter: R3 and the pump node

The first cut of the revised filter had R3 at 0.8 kohm with no MIM on the pump node, which then holds only the pump's and the hold switch's junctions, about 0.1 pF. In the pump bench `out` moved by 60 mV within each pulse at slow (vctrl by under 3 mV), and the bench, then run with a 9.7 ps step limit, reported +6.0 fC a cycle at zero phase error at slow.

Two scratch copies of that slow run (trim 16, vctrl 0.764 V, same step limit) gave +1.01 fC with 0.5 pF of MIM added on the pump node, and +0.91 fC with R3 cut to 130 ohm. We took the small R3, since it costs no phase margin while the MIM costs about 4 degrees, and it keeps the pump node on the vctrl load up to about 1 GHz, so a phase step moves the pump node no further than vctrl.

The step limit later turned out to be the larger part of these charges (see the pump bench's note on its step limit), so the 0.8 kohm cut was not rerun at 1.9 ps and its true charge is not known. The small R3 stays because it does no harm to the loop and the spur is far below its limit.
