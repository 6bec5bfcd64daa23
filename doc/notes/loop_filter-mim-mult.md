# loop_filter: the kit ignores mult on MIM capacitors and poly resistors

A first cut wrote C1 as one 5 pF `sky130_fd_pr__cap_mim_m3_1` with `mult=4`. A scratch AC check read 5 pF, not 20 pF, and a `sky130_fd_pr__res_high_po_0p35` with `mult=2` read the resistance of one device.

In this release both model subcircuits take `mult` only into their mismatch term. The element value never uses it.

We repeat the instance instead. C1 is twenty-four 49.85 um plates of 5.00 pF each (a scratch AC check at tt). The low-frequency input capacitance that `benches/blocks/loop_filter_ac.spice` prints at typical, `cin_pf` = 120.2 pF for C1 and the bench's 0.65 pF vctrl load (that bench as it stands, run alone), shows that all twenty-four are counted.
