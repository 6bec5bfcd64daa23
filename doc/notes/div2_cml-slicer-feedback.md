# div2_cml: slicer bias resistor on the wrong node

The first converter took the bias resistor of its AC-coupled inverter from the slicer's output, after two inversions. In the first transient of div2_cml alone at tt and 4.7 GHz, `out` sat at vdd and never moved.

Taken from the second inverter, the resistor closes a positive loop, so the input latched to a rail instead of settling at the inverter's switching point. We moved the resistor to the first inverter's output, which gives the intended negative feedback, and the next run of the same scratch deck showed full-swing output at 2.35 GHz.
