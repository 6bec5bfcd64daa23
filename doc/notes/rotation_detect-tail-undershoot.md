# rotation_detect: tail nodes pulled below vss when the bias turns off

The stress bench (`signoff sim signoff/vigiq.toml stress --corner fast`, extracted core) found 1.988 V drain to source across the slave latch's enable switch `xrot.xs_t_en` in the `bias_fall` case, 1.9 ns after `en_bias` falls with the core and the detector off. The master latch's `xm_t_en` sees the same. At tt the figure is 1.929 V, just under the 1.95 V rating.

## Cause

With `en_rot` low each enable switch is open, so the node between it and its tail device (`s_s_t`, `m_s_t`) is held by nothing. When the bias turns off, `vbn` falls by 0.93 V in about 1 ns, and the tail device's gate-to-drain capacitance pulls that floating node down to -0.36 V. The latch side of the switch stays at 1.63 V, held by its loads, so the switch carries 1.99 V. The node then recovers only through junction leakage (-0.32 V after 40 ns).

## Fix

Every tail drain under an enable switch now has a minimum nfet to vss, gated by `enb`: both preamps, both latches, both followers and the converter, seven in all. While `en` is low they hold the nodes at vss, and the falling `vbn` can no longer pull them down. While `en` is high `enb` is at vss and they are off.

The seven gates on `enb` slowed the enable decode. With the decode inverter left at minimum, `q_leads` took 0.122 ns to rise after `en` and 0.134 ns to fall at tt, against 0.086 and 0.095 ns before, so the inverter went to twice its width.

## Result

The `bias_fall` deck of the stress bench at fast, rerun with its rawfile kept and the new netlist, gave the following on the tail drains.

| Node | Before, lowest | After, lowest |
|---|---|---|
| `m_s_t`, `s_s_t`, `pck_s_t`, `pd_s_t` | -0.363 V | -0.017 V |
| `c_s_t` | -0.308 V | -0.009 V |
| `lsp_t`, `lsn_t` | -0.250 V | -0.002 V |

In the same rerun the detector's worst device in `bias_fall` is now a park device, 1.907 V from drain to gate during the 17 mV dip. Over the six cases of that rerun the detector's worst is `xpd_p`, 1.936 V from drain to bulk in band0_low at 8.8 ns, where the data preamp's load node rises 46 mV over vdd at the start-up overshoot. That is not a case this change touches.

`signoff sim signoff/vigiq.toml stress --corner fast` of this tree lists no detector device over the rating, and 163 devices over it in all against 178 before the three changes of this tree. Its `bias_fall` case now peaks at 1.951 V on `xbias.xma_inn`, a bias block device. At tt the same command gave `bias_fall` a worst device of 1.854 V, in the core, against 1.929 V on `xs_t_en` before, so no detector device comes near the rating there.

`benches/blocks/rotation_detect_enable.spice`, run with `ngspice -b` and with the `.lib` section, supply and `.temp` changed in scratch copies for ss and ff:

| Figure | tt before | tt after | ss before | ss after | ff before | ff after |
|---|---|---|---|---|---|---|
| `q_leads` high after `en` rises | 0.086 ns | 0.094 ns | 0.109 ns | 0.117 ns | 0.068 ns | 0.076 ns |
| `q_leads` low after `en` falls | 0.095 ns | 0.102 ns | 0.122 ns | 0.130 ns | 0.076 ns | 0.081 ns |
| Current while enabled | 1.029 mA | 1.029 mA | 0.982 mA | 0.982 mA | 1.033 mA | 1.033 mA |
| Current after disable | 0.80 µA | 0.80 µA | 1.20 µA | 1.20 µA | 0.53 µA | 0.53 µA |

`signoff sim signoff/vigiq.toml startup --corner fast` of this tree gave `reversed_starts = 0` at -40 and at 125 °C, with all four reads of every kick at 0 and no swap.

The park next to `xc_t` moved the lines of the planted fault `startup_readout_inverted`, so its patch was regenerated against the new netlist. Applied to a copy of this tree, `signoff sim signoff/vigiq.toml startup --corner tt` read 8 reversed starts at -40 and at 125 °C, so the row still catches it.
