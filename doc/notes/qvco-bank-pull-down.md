# QVCO: the larger bank pushed the bit-3 switches over their rating at fast with high passives

With the bank capacitors at 1.1 times their area, the stress bench at fast_high_passives (ff, 1.89 V, -40 C,
high R and C) gave 1.963 V gate to bulk on the bit-3 switches and their pull-downs when en fell in the
band15_low case, against 1.945 V before and the row's 1.95 V (`signoff sim signoff/crossings.toml stress`).

## Cause

At each enable edge the tanks' common mode steps, and the switched-in bank nodes follow it through their
capacitors. Their only path to vss was a 0.42/0.5 um pull-down, about 5 kohm against 0.7 pF, so the nodes
dipped some 70 mV below vss for a few ns while the switch gates stayed at vdd. The larger capacitors coupled
more of the step.

## Fix

A MIM capacitor of about 1 pF on band3 held the gate line against its own kick at the fall, but it then held
the gate at vdd while the nodes dipped at the rise of en, and the same devices reached 1.955 V there. The
pull-downs are now 1.5/0.5 um, 3.6 times stronger, with 0.3 fF more junction on each bank node. The stress
bench at fast_high_passives gives 1.947 V (the bit-3 switch's gate to bulk in band15_low), and the top of the
range there moves from 4.2487 to 4.2476 GHz. Both are `signoff sim` runs on the commit that made the change.
