# PFD reset needs a hold

With the NAND of the two flip-flop outputs wired straight to RESET_B, the zero-error case of `benches/blocks/pfd_transfer.spice` at the slow corner (ss, 1.71 V, 125 C) showed UP and DN pulsing again every 0.56 ns for as long as ref and fb stayed high.

The kit cell `sky130_fd_sc_hd__dfrtp_1` clears Q through one strong path but clears its master latch through two small hvt PMOS in series. The reset ended as soon as Q fell, before the master had flipped, so the master still held the one it had sampled and Q rose again with the clock still high.

We replaced the NAND by an AOI gate whose third input is a copy of "both outputs high" delayed by a NOR and two inverters. The assertion path stays one gate long, which keeps the zero-error on-time at 0.33 to 0.34 ns at slow, and the hold stretches the reset pulse to about 0.5 ns at slow so the master is cleared. A series poly resistor that we tried in the reset net for more margin at the fast corner pushed the slow on-time to 0.41 ns, above the 0.4 ns limit, so it was taken out.
