# Model: the pump's noise run leaves its matching loop open

The model bench takes the pump's output current noise from a `.noise` run at the lock point with UP and DN
both on and `cp_out` held by a source, and gates it by the PFD's on-time. That was right for the first pump. The
pump now has a slow loop that compares the dummy node with `out` and sets a sink on `sn`, so that the UP and DN
currents match. With both main switches on, the dummy branch carries no current, the loop sees no error, and
its integrator (2 pF) reaches the output with its open-loop gain. The run then reports a noise that falls by
ten a decade from 1 kHz, the integrator's signature.

In lock the loop is closed for all but the few hundred picoseconds of each cycle in which the switches face
`out`, so the open-loop figure overstates the pump's share of the jitter. A scratch `.noise` of the model bench's
own slow deck (CI run of commit b18db26) gave these output current densities, once as run and once with a 1 F
capacitor on the integrator's node, which freezes the loop.

| Frequency | As run (nA/√Hz) | Loop frozen (nA/√Hz) |
|---|---|---|
| 1 kHz | 33.9 | 1.56 |
| 10 kHz | 10.5 | 0.59 |
| 100 kHz | 0.95 | 0.23 |
| 1 MHz | 0.13 | 0.10 |
| 10 MHz | 0.069 | 0.069 |

Neither column is the closed-loop figure, which also counts the integrator's input noise through the replica
amplifier. The CI run of commit b18db26 put the pump's share at 1.14, 2.02 and 0.75 ps at tt, slow and fast,
and the whole jitter at 1.32, 2.13 and 1.29 ps.

## Fix

The noise run now holds the pump in the state that it spends nearly every cycle in: UP and DN both steered
to the dummy, where the replica amplifier keeps the dummy on `out` and the matching loop nulls the difference
of the two currents. The bench writes a copy of the netlist whose pump has a 0 V sensing source in the drain of
each dummy-side switch, as it already does for the varactor tap runs, and `.noise` takes the difference of the
two sensed currents, which is the current that reaches `out` when both sides switch over. The sensing sources
are in the bench's copy only, and the pump's own netlist is unchanged. The PFD's on-time still gates the result.
The first form of this run flattened the pump's elements into the deck instead. Both forms gave the same
spectrum, to the printed digits, when they were run side by side outside signoff on the deck of the slow
corner.

A `signoff sim` of the model bench at slow on the extracted core, on a copy of the work tree with this run,
gave these densities, against the open-loop run above:

| Frequency | Open loop, as before (nA/√Hz) | Loop closed (nA/√Hz) |
|---|---|---|
| 1 kHz | 33.9 | 0.18 |
| 10 kHz | 10.5 | 0.068 |
| 100 kHz | 0.95 | 0.039 |
| 1 MHz | 0.13 | 0.068 |
| 10 MHz | 0.069 | 0.063 |

The two runs agree above the matching loop's crossover, as they should, and the closed loop rises a little
near 1 MHz, where the loop's own noise peaks. The pump's share of the jitter at slow fell from 2.20 ps (CI run
of commit bf2c862) to 0.43 ps, and the whole estimate from 2.23 to 0.58 ps (CI run of commit 92d1704, both on
the extracted core).
