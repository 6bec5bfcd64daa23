# Core: I/Q error from the gate buses of the middle column

The first extracted core misses `core_iq_error` (at most 0.5°) at every corner, where the schematic gives 0.04 to 0.06°.

| Run | Corner | I/Q error |
|---|---|---|
| `signoff sim signoff/qvco_core.toml core --corner tt` | tt | 3.61° |
| same, `--corner slow` | slow | 0.86° |
| same, `--corner fast` | fast | 5.17° |

These are of one drawing (GDS md5 e23bec3b) with merged fingers. The tank nodes themselves are clean. Each of `ip`, `in`, `qp` and `qn` carries 989.19 fF of extracted capacitance, split the same way, and the stack nodes match to 0.01 fF.

## Cause

The eight gate nets run as metal3 buses at a 0.8 µm pitch in the middle column, in the order `gp_ip`, `gp_in`, `gp_qp`, `gp_qn` on the left (x = −5.4 to −3.0 µm) and `gp_qp`, `gp_qn`, `gp_ip`, `gp_in` on the right (5.4 to 3.0 µm), and the same pattern for the `gn_*` buses. So `gp_in` lies beside `gp_qp` and `gp_ip` beside `gp_qn` over 75 µm, while `gp_in` and `gp_qn`, or `gp_ip` and `gp_qp`, never meet. A quarter turn of the core (`ip` to `qp`, `qp` to `in`, `in` to `qn`, `qn` to `ip`) must leave every capacitance unchanged. These do not:

| Pair | Extracted | Quarter-turn partners |
|---|---|---|
| `gp_in`–`gp_qp` | 9.94 fF | `gp_in`–`gp_qn` 3.37, `gp_ip`–`gp_qn` 9.41, `gp_ip`–`gp_qp` 2.43 fF |
| `gn_in`–`gn_qp` | 4.63 fF | `gn_in`–`gn_qn` 2.42, `gn_ip`–`gn_qn` 3.63, `gn_ip`–`gn_qp` 2.47 fF |
| `gn_in`–`gp_qp` | 1.30 fF | 0.10 to 0.13 fF, except `gn_qn`–`gp_ip` 1.33 fF |

Each gate net follows its tank through 7.4 pF, so a few femtofarads between gate nets of the two tanks act almost as if they joined the tank nodes, and they feed one tank's voltage into the other in quadrature.

We checked this twice at tt. With the ten couplings above added to a scratch copy of the schematic, the bench gave 8.20°, and 5.66° with the four `gp` couplings alone. With the same ten made equal to their group's mean in the extracted netlist (6.29 fF for the `gp` pairs, 3.29 fF for the `gn` pairs, 0.13 fF for the mixed two), a scratch run of the bench's own deck gave 0.28°.

## Fix

The bus order must give every I bus the same neighbours among the Q buses. Four buses in a row have three
neighbouring pairs, so the two sides of the column together have six, exactly the four cross pairs and the
two pairs within a tank. The drawing now orders the copies `ip qp in qn` on the left and `qp qn ip in` on the
right, with a vss track on both sides of each group, so that each net also lies once next to vss. The links
that join a bus's two copies lie 2 um apart, two above the axis and two below it.

Two smaller asymmetries showed up once the buses were fixed (0.37° at tt, lag errors +0.08, +0.33, −0.05 and
−0.37°). The bank switches had both halves with their end stripes on the `ip` side, so the `sa_*` nodes
carried more junction than the `sb_*` nodes; the second half is now turned round. The links had been 0.9 um
apart and coupled `gn_in` to `gn_qp` only.

| Run (final drawing, re-centred tank) | Corner | I/Q error |
|---|---|---|
| `signoff sim signoff/qvco_core.toml core --corner tt` | tt | 0.070° |
| same, `--corner slow` | slow | 0.108° |
| same, `--corner fast` | fast | 0.026° |

In the final extraction the four `gn_*` nets carry 459.04 to 459.44 fF and the four `gp_*` nets 480.87 to
481.57 fF, and every quarter-turn family of couplings between gate nets agrees within 0.13 fF.
