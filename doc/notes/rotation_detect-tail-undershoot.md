# rotation_detect: tail nodes pulled below vss when the bias turns off

The stress bench (`signoff sim signoff/vigiq.toml stress --corner fast`, extracted core) found 1.988 V drain to source across the slave latch's enable switch `xrot.xs_t_en` in the `bias_fall` case, 1.9 ns after `en_bias` falls with the core and the detector off. The master latch's `xm_t_en` sees the same. At tt the figure is 1.929 V, just under the 1.95 V rating.

## Cause

With `en_rot` low each enable switch is open, so the node between it and its tail device (`s_s_t`, `m_s_t`) is held by nothing. When the bias turns off, `vbn` falls by 0.93 V in about 1 ns, and the tail device's gate-to-drain capacitance pulls that floating node down to -0.36 V. The latch side of the switch stays at 1.63 V, held by its loads, so the switch carries 1.99 V. The node then recovers only through junction leakage (-0.32 V after 40 ns).

## Fix

Not built yet. A small nfet driven by `enb` from each tail node to vss would hold the node while `en_rot` is low, so the falling `vbn` could no longer pull it down. The input preamps (`xpck_t_en`, `xpd_t_en`), the followers and the converter have the same switch above a tail on `vbn`, so the bench's list of devices over the rating should be read for all of them after the change.
