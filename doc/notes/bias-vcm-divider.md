# vcm came out low because the follower string starved

The vcm target is a divider of two `res_high_po_0p35` pieces, and a string of an lvt diode and a pfet diode around that target biases the push-pull output pair. The string was first fed from a w=8, l=1 pfet on ibias. The top of the string sits at vcm plus an lvt gate-source voltage, about 1.66 V, which left that pfet only 0.14 V of drain room where it needs 0.35 V. It carried less than the 40 uA that the nmos sink on vbn pulled out of the bottom, and the difference flowed out of the divider. vcm read 0.98 V where the divider ratio asked for about 1.1 V, and trimming the resistor lengths only hid the cause.

A local wide pfet diode (w=40, l=1, fed 40 uA from vbn) now sets the string source, which then needs about 0.1 V of drain room. The divider is 18 um over 25 um and gives vcm = 1.02 V at typical with no load, and 0.94 V at ss, 1.71 V and 125 C (`bias_tb.sp` for typical, a scratch copy of it for the corner).
