# QVCO: switched-out bank nodes over the rating

Each bank bit is a capacitor from each tank node to a bank node, with an nfet switch between the two bank nodes of a tank. When the bit is switched in, a small pull-down holds the bank node at vss. When it is switched out, a long pfet held the node at vdd so that the switch's junctions were reverse-biased as far as they go.

## Cause

A switched-out bank node sees only the switch's junction and overlap capacitance to ground, a few tens of fF against the bank capacitor, so it follows most of the tank swing. Held at vdd, it peaked at 2.20 V at tt on the locking code (2.14 V on the extracted core) and 2.37 to 2.39 V at fast on code 0. That voltage stood across the off switch's drain and gate and the pull-down's drain and source, and it forward-biased the pull-up's drain into its vdd well by about 0.5 V.

## Fix

The pull-up now runs from the bank node to its own tank node instead of to vdd, with the gate still on the band bit. The switched-out node then sits at the tank's common mode (vcm, 0.57 of vdd) and swings about it. Since the pfet sits across the bank capacitor, it carries only the small difference between the tank and the bank node, so it loads the tank even less than before. When the bit is switched in, the gate is at vdd and the source at the tank node, which never rises far enough above vcm to turn the pfet on. The pfet's well sits on the tank node as well. On vdd it stood 1.96 V over a switched-in node at fast, because that node swings about 70 mV either side of vss through the switch's resistance (stress bench at fast).

In the drawing, the pull-up's source and well rise on metal4 to the tank strip beside each bank capacitor. The first riser for bit 3 landed on the metal4 of the capacitor's bottom-plate contact, which shorted the bank node to the tank (LVS found it), and a first well drop to vdd came within 1.2 um of the bottom plate (DRC rules capm.2b_a and capm.11).

## Result

A scratch transient of the schematic core at ff, 1.89 V and -40 C (bias block, coils, 60 fF on each tank node, kicked, peaks over 34 to 40 ns) gave the following on the bank nodes.

| Code, vctrl | Before, peak | After, peak | After, lowest | Frequency change |
|---|---|---|---|---|
| 0, 0.35 V | 2.37 V | 1.50 V | 0.54 V | -22 MHz |
| 0, 1.5 V | 2.38 V | 1.52 V | 0.51 V | -26 MHz |
| 5, 0.35 V | 2.35 V | 1.48 V | -0.01 V | -11 MHz |

The lowest switched-out node stays 0.5 V above vss, so the off switch keeps its gate 0.5 V under its source and drain and no junction is forward-biased. The off-state junction capacitance grows with the smaller reverse bias, which lowers the top band by about 0.5 %.

## Switched-in nodes

A switched-in bank node sits at vss through its pull-down, but it follows the tank's common mode through the switch. At fast that took it 0.14 V under vss and put the switch's gate over the rating above it. The cause was the two tanks' common modes ringing against each other through vcm, and the fix is a damping resistor in each coil's centre-tap lead (tank common-mode note).

## Tuning

The tuning bench still covers 3.9 to 4.1 GHz with wide overlap everywhere. The three corners are from the CI-like run of commit c2075d2, and the crossings from `signoff sim signoff/crossings.toml tuning` of commit 7e5ef12, before the wells moved onto the tanks, which took about 18 MHz more off the top band at fast.

| Corner | Lowest | Highest | Smallest overlap |
|---|---|---|---|
| tt | 3.558 GHz | 4.150 GHz | 346 % |
| slow | 3.518 GHz | 4.172 GHz | 271 % |
| fast | 3.554 GHz | 4.130 GHz | 341 % |
| fast_hot | 3.705 GHz | 4.207 GHz | 235 % |
| slow_cold | 3.509 GHz | 4.159 GHz | 273 % |
| slow_low_passives | 3.689 GHz | 4.217 GHz | 252 % |
| fast_high_passives | 3.420 GHz | 4.101 GHz | 244 % |

The fast_high_passives line is from a `signoff sim` of the circuits of commit c2075d2, where the top band clears 4.1 GHz by only 1.4 MHz (no row holds it at the crossings). The run of commit 7e5ef12 at that crossing stopped with code 12 unsettled after 16 ns at the middle tap, which the later run did not repeat.
