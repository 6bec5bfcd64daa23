# loop_filter: the kit ignores mult on MIM capacitors and poly resistors

A first cut wrote C1 as one 5 pF `sky130_fd_pr__cap_mim_m3_1` with `mult=4`. A scratch AC check read 5 pF, not 20 pF, and a `sky130_fd_pr__res_high_po_0p35` with `mult=2` read the resistance of one device.

In this release both model subcircuits take `mult` only into their mismatch term. The element value never uses it.

We repeat the instance instead. C1 is four 49.85 um plates, and the low-frequency input capacitance that `benches/blocks/loop_filter_ac.spice` prints (`cin_pf`, 22.2 pF at typical for C1, C2 and the vctrl load) shows that all four are counted.
