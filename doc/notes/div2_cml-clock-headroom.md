# div2_cml: latch headroom and loop gain at the slow corner

## What we saw

The first latch was the usual three-level CML stack, a vbn tail under a clock pair under the input and regeneration pairs. The table lists the versions in the order we ran them.

| Version | Corner | Result |
|---|---|---|
| clock pair 2 um per latch, AC-coupled and rebiased at 0.55 to 0.7 vdd, 0.9 mA tails | tt | tail node 37 to 80 mV, outputs 20 mV apart, no division |
| 8 um lvt followers with gates biased at vdd, 12 um lvt clock pairs, 0.6 mA tails, 784 ohm, standard-threshold input pairs | tt | both outputs equal, no division |
| same with lvt input and regeneration pairs and 991 ohm | tt | divides at 4.7 GHz |
| same | ss, 1.71 V, 125 C | tail node 0.13 V, latch swing 85 mV, fb period 37.2 input cycles at 4.7 GHz and 22 to 29 at 3.5 GHz |
| same with 16 um followers and clock pairs | ss | swing 0.16 V, no division |
| clock devices as the tails, 8 um, 991 ohm | ss | regeneration gain about 1.1, outputs decay to equal after reset |
| clock devices as the tails, 10 um, 1.29 kohm | ss | divides, 0.7 V latch swing |

## Cause

At the slow corner a follower's Vgs, with its body effect, reached 0.88 V and put the clock common mode at 0.83 V. With 1.71 V supply and a 0.6 V output swing, that left no room for the tail, and the latch settled into its symmetric state, where both outputs are equal and the loop gain is below one. The counts that are not integers show the CML stage running free rather than dividing. Those counts came from a copy of `divider_count_ss.spice` with `.temp 125`, and the node voltages from a scratch run of the three stages at the same corner.

## Fix

We removed the stacked tail. The clock devices are now the latch tails (two devices under each load). They are driven from the followers through 150 fF MIM capacitors and biased by a replica diode that a pmos mirror feeds with 20 uA from vbn, so each clock device sits at 0.4 mA without clock. The loads went from 991 ohm to 1.29 kohm to bring the regeneration loop gain to about two at slow and hot. With this, the scratch run of div2_cml, div2_tspc and div8 at ss, 1.71 V and 125 C divides at 4.7 GHz with a 0.7 V latch swing. The figures over corners come from `divider_count_*.spice`.

This design later ran free at the hot crossings with low passives, and the note on free-running latches describes how it was replaced.
