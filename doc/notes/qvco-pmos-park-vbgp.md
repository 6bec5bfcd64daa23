# Parked pmos gates dragged vbgp to vdd

With the core disabled and the bias block running, the pmos stack gates were parked at vdd by small pfets while their 10 kOhm bias resistors still ran to vbgp. The four resistors then pulled vbgp up to about 1.78 V against the 10 uA replica sink, and the core drew 11 uA through them (`qvco_disable.sp`). When en rises, vbgp and the four 8.4 pF gate nets would have to come back through that 10 uA sink, on the order of microseconds, with the nmos stacks running alone in the meantime.

Each pmos bias resistor now reaches its gate net through a small nfet switch gated by en. While en is low the switch is open, the parking pfet holds the gate net at vdd and vbgp stays at its bias, so when en rises each gate net only has to settle through its own 10 kOhm resistor (about 100 ns).

The isolation switches and the parking at vdd were later removed in favour of a pmos header (note on the enable edge), because the parked nets still took microseconds to come back.
