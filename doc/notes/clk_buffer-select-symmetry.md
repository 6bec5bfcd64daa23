# clk_buffer: delay differed between the two swap states

After we moved to drain switches, `benches/blocks/clk_buffer_tran.spice` gave 21.1 ps of delay with `swap` low and 21.5 ps with it high, and the input capacitance differed by 0.04 fF. On the Q buffers, 0.4 ps is about 0.6 degrees of I/Q error at 4 GHz, which the 2 degree budget cannot spare.

One switch gate was driven straight from the `swap` pin (through the bench's 1 kΩ) and the other from an internal inverter. The tail node ripples at twice the clock frequency and couples into the switch gate through its gate capacitance, so the two gates, with different source impedances, left the two tails slightly different.

Each switch gate now has its own inverter of equal size. The same deck now gives 21.28 ps in both states, and the input capacitance agrees to 0.001 fF.
