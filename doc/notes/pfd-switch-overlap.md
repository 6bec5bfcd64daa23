# PFD drivers: the pump's switch pairs must overlap

With the first output drivers the complements lagged the true outputs by 40 to 50 ps. At zero phase error the pump then put +4.3 fC a cycle into `out` at typical (`benches/blocks/charge_pump_tran.spice`, 100 uA), which the first closed loop showed as -48 ps of static offset at typical and -79 ps at slow.

The lag was only part of the cause. Each steering switch has its source well away from its gate rail (the source node `sp` sits near 1.15 V and the sink node `sn` near 0.7 V at typical), so a switch conducts over only part of its gate swing. With `up` and `upb` crossing near mid supply, both PMOS switches were off around the crossing, and `sp` floated up from 1.15 to 1.24 V before the main switch closed and emptied it into `out`. A scratch run of the 5-bit pump at 160 uA with the old drivers gave +6.8 fC a cycle, with the complements still 12 to 27 ps late.

We now make each pair close its main switch before the dummy opens, and open it after the dummy has closed. The UP driver takes the NOR of the flip-flop output and of a copy delayed by two inverters for `upb`, and the AND of the same two for `up`. The DN driver does the same with NAND and OR. Both outputs of a driver then pass through the same two inverters. During the overlap the current splits between `out` and the dummy, and the split adds about the same charge on the UP and DN sides.

The overlap of the UP pair depends on the rise of its NOR gates and that of the DN pair on the fall of its NAND gates, so their sizes set the balance. The net charge at zero error against the width of the NOR's series pfets, from scratch copies of `charge_pump_tran.spice` with the bias block as the reference, trim 16 (160 uA) and `out` held at 0.9 V:

| NOR pfets | typical | slow | fast |
|---|---|---|---|
| 1 um | +1.25 fC | +1.94 fC | +1.22 fC |
| 2 um | -2.38 fC | -2.38 fC | -2.12 fC |
| 1.2 um (kept) | +0.39 fC | +0.93 fC | +0.35 fC |

With 1 um pfets `sp` stayed between 1.10 and 1.15 V at typical instead of floating up to 1.24 V, and `sn` between 0.67 and 0.77 V. At 1.2 um the UP pair overlaps by 155 ps at the rising edge and 55 ps at the falling edge at typical, and the DN pair by 40 and 153 ps. The charge is the same in two consecutive cycles at every corner, and what is left is worth 2 to 8 ps of static offset.
