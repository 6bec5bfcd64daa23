# QVCO: the tanks' common mode pulled the switched-in bank nodes under vss

With the switched-out bank nodes on the tanks (see the bank switch rating note), the stress bench at fast still found 2.02 to 2.05 V across the bank switches, gate to source, and 1.97 to 1.99 V on the pmos `ext` stack devices, at codes 8 and 15 and at fast_high_passives.

## Cause

A switched-in bank node sits at vss through its pull-down, but it follows the tank's common mode through the switch. Both coils' centre taps sat directly on vcm. The coil's halves carry a common-mode inductance, and the two tanks' common modes, driven at twice the clock frequency by the stacks, rang against each other through the shared vcm node (their waveforms correlate at -0.99 in a rerun of the band15_low deck at fast). That ring of about 0.2 V took the switched-in nodes 0.14 V under vss, so the switches' gates at vdd stood over 1.95 V above their sources, and the stacks' gate nets dipped with it.

## Fix

Each centre tap now reaches vcm through about 10 ohm of n-diffusion (`xrct_i`, `xrct_q` in the QVCO wrapper, w = 12 um, l = 1 um) with 10 fF of wire. The resistance damps the antiphase mode, and the tanks' common-mode current of about 1 mA drops some 10 mV across it. It sits outside the drawn core, in the leads to the coils.

## Result

`signoff sim signoff/vigiq.toml stress --corner fast -j 2` on the tree with this change gave `max_v = 1.9393` (the bias block's `xma_inn` at the bias fall, and the bank switches at 1.939 V when en and en_bias fall together) and `ext_source_gate_v = 1.899`, against 2.034 V and 1.958 V before. The switched-in bank nodes stay within 11 mV of vss in the same cases. The figures at every corner and crossing are in the stress results note, from the CI-like run that it names.

The damping took about 2.5 MHz off the top band at fast_high_passives, where `signoff sim signoff/crossings.toml tuning` then tops out at 4.0989 GHz, 1.1 MHz under 4.1 GHz (the crossings item of the open list; no row holds the tuning bench at the crossings).
