# pmos gate nets took microseconds to leave vdd after enable

While `en` was low the four pmos gate nets (8.4 pF of coupling each) were parked at vdd, and when `en` rose they came back to `vbgp` through their 10 kOhm resistors. All of that charge, about 30 pC, had to leave through the 10 uA replica sink on `vbgp`. At ss, 1.71 V and -40 C a gate net still read 1.25 V after 1 us, `vcm` sagged from 0.98 V to 0.74 V while the nmos stacks ran alone, and the core drew almost nothing for 3 us.

We no longer move the gate nets at all. The pmos gates now hang on `vbgp` through their resistors whatever `en` does, as the nmos gates always did on `vbgn`, and the isolation and parking switches are gone. Instead the pmos ext sources go to a rail `prail` that a 480 um pfet header connects to vdd, the counterpart of the 200 um nmos footer. A local inverter drives the header from `en`. When `en` rises only the two rails move, and they are charged through the header and footer in a nanosecond or two.

## Settle time

`qvco_disable.sp` holds the bias block running from the start, the core with both coils, four clock buffers into 100 fF a side and both divider receivers, with `en` rising at 20 ns through 1 kOhm and a kick into both tanks 1 ns later. The settle time is the last time at which a 2 ns average of the core's supply current, `vcm` or a stack gate net is more than 5 % from its value over the last 20 ns of the run. The tt row is the committed deck (300 ns), the others scratch copies of it with the corner's models, supply, temperature and coil Q (220 ns).

| Corner | Temperature | Core current | `vcm` | Settle time, current | Settle time, `vcm` and gate nets |
|---|---|---|---|---|---|
| tt, 1.8 V | 27 C | 3.21 mA | 1.026 V | 3 ns | 1 ns |
| tt, 1.8 V | -40 C | 2.99 mA | 1.026 V | 2 ns | 4 ns |
| tt, 1.8 V | 125 C | 3.38 mA | 1.023 V | 2 ns | 1 ns |
| ss, 1.71 V, high R and C, Q 10 | -40 C | 2.58 mA | 0.960 V | 2 ns | 4 ns |
| ss, 1.71 V, high R and C, Q 10 | 125 C | 2.71 mA | 0.952 V | 2 ns | 1 ns |
| ff, 1.89 V, low R and C, Q 12 | -40 C | 3.54 mA | 1.084 V | 3 ns | 1 ns |
| ff, 1.89 V, low R and C, Q 12 | 125 C | 4.32 mA | 1.090 V | 3 ns | 1 ns |

The worst case is 4 ns, set by the pmos gate net at -40 C, which the rising rail kicks through the ext devices' gate-source capacitance. Disabled, the core draws 7 uA or less (ff, 125 C) and nothing measurable elsewhere. Note that the kick starts the oscillator at nearly its final swing, so these times are the bias settling alone. A start from noise takes as long as the start-up bench shows on top of them, and `q_leads` should be read after that.

The scratch copies ran with the clock buffer and divider receiver netlists of a few hours earlier, and all rows with the twelve-cell varactor of attempt 3 in the note on the varactor bias point. Those parts load the tanks but do not touch the stack bias, so we did not rerun them.

## Bias enable

The pmos gate nets now follow `vbgp` while the bias block is off as well, and `vbgp` is parked at vdd then. When `en_bias` rises they have to come down through the same 10 uA replica sink, and `vcm` rising from 0 V kicks all eight gate nets through their coupling capacitors. This happens once, before the core is enabled, so the sequencer's wait after `en_bias` must cover it (see the settle times below).

A scratch run at ss, 1.71 V, high R and C and -40 C (the same deck with the bias enable stepped at 20 ns and the core held off, 8 us) shows how large this is. `vcm` rises within 100 ns and kicks the pmos gate nets and `vbgp` to about 2.55 V, above vdd, and the 10 uA sink then brings them down at about 0.3 V/us. After 8 us they still read 0.80 V against 0.30 V at the operating point. The nmos gate nets are within 5 % after 0.54 us and within 1 % after 2.6 us.

We tried a replica of 16 times the current (160 uA, 80 um pfet, 3.4 kOhm). The gate nets were then within 5 % after 1.27 us, but `vbgp` itself sat 0.08 V (tt) to 0.12 V (ss, -40 C) lower than with the original replica, so the pmos stacks would run at another current. We did not adopt it, and the bias block still has the 10 uA replica. Either `vbgp` gets a driver that can sink the kicked charge quickly, or the sequencer waits after `en_bias` for longer than this run shows (more than 8 us at ss and -40 C, against 64 reference cycles today).
