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
amplifier. The jitter row stays open until the bench measures the pump with the loop closed, for example with
the switches steered to the dummy branch and the replica amplifier's output current sensed. The CI run of
commit b18db26 put the pump's share at 1.14, 2.02 and 0.75 ps at tt, slow and fast, and the whole jitter at
1.32, 2.13 and 1.29 ps.
