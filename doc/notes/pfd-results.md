# PFD results

All figures are from schematic simulation in ngspice with the pump as the load and `out` held at 0.9 V. Typical is tt, 1.8 V, 27 C. Slow is ss, 1.71 V, 125 C. Fast is ff, 1.89 V, -40 C. Each block bench is one deck set up for typical; the slow and fast runs use scratch copies with the library corner, supply and `.temp` changed.

The output drivers were redrawn so that each pump switch pair overlaps (make before break), as the note on the switch overlap explains. The widths and on-times in the first two sections below are from the first drivers with the 4-bit pump at trim 8 and have not been rerun with the new drivers. The new drivers add two gate delays before the switches but leave the flip-flops and the reset path alone.

## Widths against phase error

From `benches/blocks/pfd_transfer.spice` at typical. The error is fb's edge minus ref's, so a positive error means ref is early. Widths are measured at half supply on the buffered outputs.

| Error | UP width | DN width | UP minus DN |
|---|---|---|---|
| -2 ns | 0.238 ns | 2.266 ns | -2.028 ns |
| -1 ns | 0.240 ns | 1.266 ns | -1.026 ns |
| -0.5 ns | 0.240 ns | 0.766 ns | -0.526 ns |
| -0.1 ns | 0.232 ns | 0.363 ns | -0.131 ns |
| -20 ps | 0.240 ns | 0.274 ns | -34 ps |
| 0 | 0.248 ns | 0.254 ns | -6 ps |
| +20 ps | 0.266 ns | 0.244 ns | +23 ps |
| +0.1 ns | 0.362 ns | 0.239 ns | +123 ps |
| +0.5 ns | 0.770 ns | 0.242 ns | +528 ps |
| +1 ns | 1.270 ns | 0.242 ns | +1.028 ns |
| +2 ns | 2.270 ns | 0.242 ns | +2.028 ns |

Both outputs pulse at every error, and the difference follows the error down to 20 ps, so there is no dead zone. Near zero the slope is 1.2 to 1.7 rather than 1, because the later flip-flop's output is cut short by the reset. The static offset at zero error is 6 ps at typical and 11 ps at slow.

## On-time at zero error

The on-time is the whole reset path: the later output rising, the AOI reset gate and the flip-flop's reset to Q.

| Corner | up | dn | upb | dnb | Deck |
|---|---|---|---|---|---|
| typical | 0.248 ns | 0.254 ns | 0.236 ns | 0.237 ns | pfd_transfer.spice |
| slow | 0.331 ns | 0.342 ns | 0.338 ns | 0.339 ns | pfd_transfer.spice, slow copy |
| fast | 0.201 ns | 0.205 ns | 0.175 ns | 0.176 ns | pfd_transfer.spice, fast copy (error 0 only) |

The slow on-time is under 0.4 ns and the fast one is above 0.15 ns on every output. The complement outputs are 25 ps narrower than the true ones at fast, which leaves 25 ps of margin there.

## Late flag

From `benches/blocks/pfd_late.spice`. The runs marked as first drivers had the 4-bit pump at trim 8 as the load, the others the 5-bit pump at trim 16. `late` is read in two consecutive cycles, 5 ns after the earlier edge, and was the same in both every time.

| Error | typical | slow | fast |
|---|---|---|---|
| -3 ns (fb early) | high (first drivers) | high | high |
| -1.5 ns | high (first drivers) | high (first drivers) | not run |
| -0.5 ns | low (first drivers) | low (first drivers) | low |
| +0.5 ns (ref early) | low (first drivers) | low (first drivers) | low |
| +1.5 ns | high (first drivers) | high (first drivers) | not run |
| +3 ns | high (first drivers) | high | high |

The slow and fast entries without a mark were run with the new drivers, from scratch copies of the deck at those corners. The late check itself takes the flip-flop outputs' complements inside the drivers, which the redesign kept. The check delay was 1.06 ns at fast and 1.37 ns at slow in these runs.

## Check delay

The check delay runs from the first of UP and DN rising (inside the flip-flops) to the check clock rising. It is two inverter stages each driving 10.4 kohm of high_po poly into a 4 x 4 um MIM, after a kit flip-flop.

| Corner | Delay | Deck |
|---|---|---|
| typical | 1.18 ns | pfd_late.spice |
| slow | 1.38 ns | pfd_late.spice, slow copy |
| fast | 1.05 ns | scratch copy of pfd_transfer.spice at fast with a check-delay measure |

The spread is -11 % to +17 % around typical. The kit resistor and MIM models have no process corner in these libraries, so the spread is the gates' part and the resistor's temperature coefficient. `late` rises once the error passes the check delay minus the on-time, about 0.9 ns at typical.

## Supply

The PFD draws 76 uA at typical and 74 uA at slow, averaged over a cycle, from `pfd_transfer.spice`.
