# Bias: where vbgp rests while disabled

The pmos stack gate nets of the core (`gp_*`) each reach `vbgp` through 10 kΩ and couple to their tank node through 7.3 pF, so on any edge faster than about 84 ns they follow the tank's common mode, which is `vcm` through the coils' centre taps. Whatever `vbgp` rests on while `en_bias` is low, `vcm`'s step at the rise and its fall at the fall are added to it.

## Design

While `en` is low, `vbgp` is tied to `vcm` by a 4 µm nfet on `enb` (`xmgp_park`), and an 8 µm pfet (`xmgp_rsw`) opens the pmos replica's supply so that no current runs from vdd through the replica into the park. The switch's drop lowers `vbgp` by 4.4 to 4.5 mV at tt, slow and fast (operating points of the block alone, against the block before), and `vbgn` and `vcm` do not move. `vcm` itself drained through a w = 0.42 µm, l = 2 µm nfet (`xmo_park`) in these runs. At the fall `vcm` first shares its charge with the gate nets through the tie and drops to half in 53 to 180 ns, and at −40 °C the park then takes it to 0.1 V in 1.2 to 1.8 µs (rating runs below).

- At the rise the gate nets start from `vcm`'s disabled level and go up with `vcm` to about 1 V, and the sink brings them back to their bias.
- At the fall `vbgp` follows `vcm` down, so each coupling capacitor discharges through its 10 kΩ while `vcm` falls, and the gate nets end at `vcm`'s level instead of below vss.
- While disabled, the pmos stacks see their gates at the tank's level, so little of the header's leakage reaches `vcm`. It rests at 0.39 V at fast and 125 °C, 0.10 V at tt and 125 °C and near vss when cold.

The same runs showed four parked nodes pushed past the rating by the enable edges, which a small MIM capacitor on each now holds.

| Node | Cause | Capacitor |
|---|---|---|
| `dfoot`, `cfoot` | the divider switch's gate lifts the parked foot above vdd at the rise | 50 fF each (`xcd_foot`, `xcc_foot`) |
| `gp_mir` | `ibias` falling from vdd pulls the parked sink mirror below vss through `xmgp_src` | 130 fF (`xcgp_mir`) |
| `cg_n` | `cs_g` falling from vdd pulls the parked follower gate below vss through `xmc_src` | 200 fF (`xcc_gn`) |

## Attempts

All runs are the start-up bench's circuit with the core off, `en_bias` rising at 100 ns and falling 32.77 µs later. They print the largest voltage across any two terminals of every bias device and every core device on a stack gate net (`STARTUP_RUN=rating`, see below). Attempts 1 to 4 and the variants after them ran before the fault in the fall's drive described below was found, so `en_bias` fell through the bench's 1 kΩ from a step. Their gate-net figures come from `vcm`'s fall, which takes tens of ns, and they were not rerun.

1. Parked at vdd (the block as it was). At fast, in a scratch copy of that deck, the gate nets rose to 2.92 V above vss at −40 °C and 2.88 V at 125 °C. At the fall the upper sink device saw 2.11 V at −40 °C. The sequence run at ss, 1.71 V and 125 °C needed 16.90 µs to settle them.
2. Parked at vss through a minimum nfet on `enb`, as `vbgn`. The rise lifted the gate nets only to 1.01 V, but at the fall the minimum `vcm` park drained `vcm` from 1.03 V to 0.29 V in 65 ns, faster than the gate nets follow, and they went to −0.32 V at tt and −40 °C, 2.12 V from the ext pfets' well at vdd.
3. Parked at vss with `vcm` drained through a w = 0.42 µm, l = 20 µm nfet. The fall slowed, but the gate nets still reached −0.10 V at tt and −40 °C (1.90 V across the ext pfets, and more at fast's 1.89 V). At 125 °C the header's leakage through the stacks, which are on with their gates at vss, held `vcm` at 0.80 V at tt while disabled.
4. Tied to `vcm`, with the minimum `vcm` park. The gate nets reached −0.09 V at the fall at fast and −40 °C (1.98 V across the ext pfets).
5. Tied to `vcm`, with `vcm` drained at l = 2 µm. This is the design now.

In attempt 5 with l = 4 and l = 8 µm instead, the gate nets stayed at 0.02 V and 0.09 V at the fall at fast and −40 °C, but the disabled `vcm` rose to 0.61 V and 0.88 V at fast and 125 °C. l = 2 µm keeps it at 0.39 V there.

## Figures

The run is `make startup-rating` (`STARTUP_RUN=rating signoff sim signoff/vigiq.toml startup --corner X`, schematic bias, extracted core) on this tree. The limit is the kit's 1.95 V.

| Corner | Temperature | Largest, rise | Largest, fall | Gate nets' peak after the rise | Gate nets within 10 mV | Gate nets' lowest after the fall | `vcm` while disabled |
|---|---|---|---|---|---|---|---|
| tt | −40 °C | 1.833 V, `xmc_src` (vdd to `cg_n`) | 1.842 V, `xma_inn` (vdd to `vsrc`) | 1.014 V | 7.37 µs | 0.004 V | 0.00 V |
| tt | 125 °C | 1.843 V, `xma_inp` (vdd to `a_l`) | 1.827 V, `xma_inn` (vdd to `vsrc`) | 0.989 V | 7.91 µs | 0.127 V | 0.10 V |
| slow | −40 °C | 1.739 V, `xmc_src` (vdd to `cg_n`) | 1.745 V, `xma_inn` (vdd to `vsrc`) | 0.951 V | 7.92 µs | 0.010 V | 0.00 V |
| slow | 125 °C | 1.749 V, `xma_inp` (vdd to `a_l`) | 1.732 V, `xma_inn` (vdd to `vsrc`) | 0.929 V | 9.81 µs | 0.081 V | 0.02 V |
| fast | −40 °C | 1.924 V, `xmc_src` (vdd to `cg_n`) | 1.938 V, `xma_inn` (vdd to `vsrc`) | 1.063 V | 6.14 µs | 0.001 V | 0.00 V |
| fast | 125 °C | 1.936 V, `xma_inp` (vdd to `a_l`) | 1.921 V, `xma_inn` (vdd to `vsrc`) | 1.051 V | 6.04 µs | 0.393 V | 0.39 V |

"Within 10 mV" is measured against the gate nets' level just before the fall, 32.77 µs after the rise.

The largest voltages left are the error amplifier's and the follower's nodes kicked 30 to 50 mV past a rail by the enable edges at fast, so the margin there is 12 mV. The gate nets stay inside the rating with 0.06 V to spare at fast and −40 °C, where the ext pfets' well sits 1.89 V above them at the fall.

The start-up sequence (`STARTUP_RUN=sequence signoff sim signoff/crossings.toml startup --corner slow_cold --at temp=T`, the two halves of `make startup-sequence` run one at a time, ss, 1.71 V, high R and C) gave 0 reversed starts at both temperatures. The pmos gate nets peaked at 0.952 V and 0.929 V after the rise at −40 and 125 °C (2.634 and 2.593 V before) and came within 10 mV of their operating point 7.92 and 9.81 µs after it (14.85 and 16.90 µs before). Every net lay within 0.03 mV of it when `en_osc` rose. The controller waits 32.77 µs. The start-up bench (`signoff sim signoff/vigiq.toml startup --corner X`, one corner at a time) met its row with 0 reversed starts at every corner and both temperatures, and every stack gate and bias net settled before the first read.

| Corner | Temperature | Kick 0 tank swing | Latest settling after `en_osc` | CPU |
|---|---|---|---|---|
| tt | −40 °C | 1.416 V | 14.8 ns (`vbgn`) | 217 s |
| tt | 125 °C | 1.062 V | 20.0 ns (`vbgn`) | 197 s |
| slow | −40 °C | 1.119 V | 21.7 ns (`vbgn`) | 212 s |
| slow | 125 °C | 0.810 V | 25.8 ns (`vbgn`) | 190 s |
| fast | −40 °C | 1.722 V | 14.1 ns (`vbgn`) | 221 s |
| fast | 125 °C | 1.199 V | 20.2 ns (`vbgn`) | 198 s |

## The rating run

`STARTUP_RUN=rating` flattens the netlist that signoff hands the bench (the bias block and the extracted core), saves every node of the devices it checks and takes, for each device, the largest difference between any two of its terminals over the run. It fails above 1.95 V, and when a stack gate or bias net has not come within 10 mV of its level at the fall by the controller's wait. The run uses trap at 1 ns steps. At 10 ns steps it read the kicks on the parked nodes up to 25 mV short, and a fall written with four digits lost its 50 ps ramp at 32.868 µs, which made trap ring 0.16 V past vss on `en_bias`.

The fall is run with the core off, although the controller drops `en_osc` and `en_bias` together. A fall with the oscillator running was not run.

## Since these runs

The bias block now also ramps `vcm` at both edges (12.9 pF on the output gate, and the park at l = 8 µm), so that every net coupled to a tank follows it (note on nets held high while disabled). The rating run was folded into the stress bench, whose `bias_rise` and `bias_fall` cases check every 1.8 V device of the section over the same edges, so `STARTUP_RUN=rating` and its make target are gone. The figures above are from the tree before those changes. With the ramp, `make startup-sequence` (ss, 1.71 V, high R and C, extracted core, on commit c2075d2) gave 0 reversed starts at −40 and 125 °C, the pmos gate nets peaking at 0.927 and 0.940 V after the rise and within 10 mV of their operating point 8.44 and 10.58 µs after it.
