# Core: the extracted core ran 12 % slow, and the tank was re-centred

On the first extraction every band moved down by about 12 % at tt: 3.38 to 3.83 GHz over the sixteen codes and
the vctrl window, against 3.62 to 4.33 GHz for the schematic (tuning bench at tt, 1.5 nH coil). Even code 0 at
the top of the window stopped short of 4.0 GHz. Kvco fell with it, from 200 to 135 MHz/V at code 0 once the
varactor fingers were kept apart (note on the merged fingers).

## Where the capacitance comes from

An AC analysis of the core alone at 4 GHz (scratch deck, tt, band code 0, vctrl 0.9 V, stacks biased but not
oscillating) gives 0.70 pF between the two nodes of a tank for the schematic and 1.01 pF for the extraction.
Taking out one family of parasitic capacitors at a time gives its share of the 0.31 pF:

| Parasitics left out | Differential capacitance falls by |
|---|---|
| every capacitor touching a gate net | 145 fF, of which 67 fF from the gate nets to vss |
| tank to the stacks' inner nodes | 70 fF |
| every capacitor touching a bank node | 43 fF |
| every capacitor touching a varactor gate net | 24 fF |
| tank to vss | 23 fF |

The gate nets follow their tanks through 7.3 pF, so their 80 fF to vss (mostly the MIM bottom plates) loads
the tanks almost fully. The tank's metal5 over the int devices' straps and the interleaved drain and source
stripes of the int devices give the second term. These are real and are kept.

## Re-centring

The coil was made smaller, and the bank and the varactors larger by the same factor as the fixed
capacitance grew, so that both keep their share of the tank. We tried the choices in a scratch copy of the
tuning deck on the extracted core (tt, codes 0, 8 and 15 at vctrl 0.36, 0.91 and 1.45 V, varactors finger by
finger):

| Coil | Bank | Varactor cells | Code 0 (GHz, MHz/V) | Code 8 | Code 15 | Amplitude at code 8 |
|---|---|---|---|---|---|---|
| 1.5 nH | as drawn | 10 | 3.67 to 3.82, 135 | 3.48 to 3.60, 111 | 3.34 to 3.44, 94 | 0.81 V |
| 1.2 nH | x1.25 | 12 | 4.02 to 4.21, 168 | 3.76 to 3.91, 133 | 3.59 to 3.71, 109 | 0.79 V |
| 1.1 nH | x1.35 | 14 | 4.14 to 4.35, 192 | 3.86 to 4.02, 149 | 3.67 to 3.80, 121 | 0.77 V |
| 1.1 nH | x1.4 | 14 | 4.14 to 4.35, 191 | 3.85 to 4.01, 147 | 3.66 to 3.79, 118 | 0.77 V |
| schematic, 1.5 nH | as planned | 10 | 4.13 to 4.35, 200 | 3.83 to 4.00, 155 | 3.63 to 3.77, 126 | 0.90 V |

Narrower stacks also raise the frequency (0.6 times the width gave 4.17 to 4.33 GHz at code 0 with the 1.5 nH
coil), but the amplitude at code 15 fell to 0.43 V, so we did not take them.

The last line but one is the design now: a 1.1 nH coil, bank capacitors 1.4 times larger (6.27, 8.81, 12.42
and 17.63 um) with switches 1.4 times wider, and 14 varactor cells a group. It reproduces the schematic's
bands and Kvco within 8 %. The tank amplitude is about 13 % lower, because the tank's parallel resistance
falls with the inductance. This change to the plan was reviewed before it was built (review table, findings
39 to 46).

On the tuning bench (extracted core, tt) the re-centred tank gives 3.648 to 4.310 GHz, 295 % overlap, Kvco 149
to 164 MHz/V at the four codes that reach 4.0 GHz, and 3.73 pF on vctrl.
