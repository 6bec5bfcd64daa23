# div2_cml: free-running latches at hot corners with low passives

## What we saw

At ss, 1.71 V, 125 °C with low resistors and capacitors, the first cut of div2_cml did not divide. A copy of the old `divider_count_ss.spice` at that corner gave about 57 input cycles an fb period at 4.0 GHz, and in the loop fb ran at half rate. We reproduced it in a scratch deck of the bias block, `div_input` (fed by a 0.4 V peak tank-like sine through 150 Ω) and the divider, with the header that signoff writes for the crossing. At 4.0 GHz the slave's differential output crossed zero every 0.7 to 0.9 input cycles instead of every 2, and `ck2` periods spread from 2.9 to 4.4 input cycles. At ff, 1.71 V, 125 °C with low passives it failed the same way (a crossing every 0.62 to 0.75 cycles), while the slow corner (high passives) gave exactly 2.0.

## Cause

In the first cut the clock devices were the latch tails. Each was a common-source device on a shared switch node, biased at 0.4 mA from a replica, with no current source below the pair. The clock reached their gates through 8 µm followers and 150 fF couplings, and only 0.14 V a side of it was left against about 0.4 V of overdrive. So the clock modulated the two latch currents but never turned either latch off. Master and slave then formed a two-stage ring with gain that oscillated on its own, and the clock only pulled it. With high passives the ring's natural rate happened to sit near half the input frequency and it locked. With low R and C it ran at about 4.5 to 6.5 GHz, out of the clock's reach.

## Attempts

Every attempt was run in the scratch deck above at the low-passives crossing, 4.0 GHz, unless stated.

| Attempt | Change | Result |
|---|---|---|
| 1 | Real tail source under each clock pair (0.8 mA), clock gates biased so the tail node sits near 0.3 V, followers kept | latch output crossed zero three times every two input cycles, so still free-running |
| 2 | Same with 30 µm clock pairs | clock at the gates fell to 0.18 V peak-to-peak a side, ck2 periods 1.9 to 3.0 cycles |
| 3 | Followers removed, receiver DC-coupled to 20 µm clock pairs, wider input pairs | clock common mode 1.52 V put the clock pairs in triode (0.04 to 0.09 V across them), latch free-running at 0.7 to 1.05 cycles |
| 4 | Followers removed, 200 fF AC coupling, 0.8 mA tails, 760 Ω loads | 0.3 V swing, still three crossings every two cycles |
| 5 | As 4 with 0.4 mA tails, 1.5 kΩ loads, 20 µm clock pairs and 4 µm lvt pairs | divides, 0.5 V swing a side |

## Fix

Attempt 5 is the design now. Each latch has a tail source (40 µm at l = 0.5, 0.4 mA) under its enable switch, so the clock pair is a true differential pair and the clock steers the current. The receiver's output is AC-coupled straight to the clock gates through 200 fF, without followers, which keeps 0.27 to 0.37 V peak of differential clock at the gates. Halving the tail current let the 20 µm clock pairs run at low overdrive, so that clock switches them fully. The clock gates are rebiased at a replica clock device standing on 0.35 V of the bias block's resistor type, which holds the tail node at 0.35 to 0.45 V over every corner and crossing. The divider's power also fell, because the followers and half of the latch current are gone. On the `divider` bench at the low-passives crossing and 3.3 GHz it went from 3.99 mW to 2.01 mW.

The `divider` bench, run by signoff at the low-passives crossing on a copy of the tree with the first cut's div2_cml, gave `miscounts = 8`. It counted right at 3.3 GHz, but at 4.75 GHz only one fb edge came in the window. In the same scratch deck as above the new stage divided by exactly 2 at 3.3 and 4.75 GHz at tt, slow, fast and all four crossings, at 5.5 GHz at the low-passives crossing, at 2.5 GHz at slow, and at ff, 1.71 V, 125 °C with the tank amplitude cut to 0.25 V. The `divider` bench figures are in the divider figures note.
