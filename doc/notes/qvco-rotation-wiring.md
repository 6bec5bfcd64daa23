# First stack wiring preferred Q leading

Each stack's mid and ext gates take the other tank's two nodes, and swapping them does not change the AND function, only which device switches the pulse on. Our first wiring gave the mid gate the node that rises through the pulse when Q lags I. Every run started by a kick into the I tank alone then settled with Q leading I by 90 degrees.

We swapped the two, so the mid gate now takes the node that falls through the pulse in the intended rotation. The same I-only kick now settles with Q lagging I by 90.0 degrees at the 4.0 GHz code (`qvco_tb.sp`, line `q_after_i_deg`). This is only a preference of the start-up transient. A noise-driven start can still land in either rotation, and the rotation detector and buffer swap remain needed.
