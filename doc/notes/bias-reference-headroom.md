# Reference follower in triode with vdd/4

The first reference forced vdd/4 (0.45 V) across the poly resistor through an nfet follower whose drain is the ibias diode. A pfet of w=4, l=1 carrying 20 uA needs about 1.36 V of source-to-gate voltage, so the ibias node sits near 0.44 V and the follower had no drain room. The error amplifier drove its gate to 1.5 V, the loop gain collapsed and the resistor voltage came out 46 mV low, which put the unit mirror currents at 17.8 uA and 18.6 uA instead of 20 uA.

We now force vdd/8 across 10.3 um of `res_high_po_0p35` and use an lvt follower of w=10, l=0.5, which leaves it about 0.2 V of drain room. The resistor voltage is within 2 mV of the divider and the unit loads carry 19.7 uA (vbn) and 20.7 uA (ibias) at typical (`bias_tb.sp`).
