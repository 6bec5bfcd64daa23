# QVCO: nets held high while disabled are lifted by vcm's step

The stress bench's `bias_rise` case (en_bias rising with the core and the detector off, code 8, `signoff sim signoff/vigiq.toml stress` of this tree, extracted core) puts the largest voltages of the whole chip on the core and on the bias block's vbgp sink.

| Group | tt | slow | fast |
|---|---|---|---|
| lower varactors `xmvar_*_lo`, drain to gate | 2.647 V | 2.485 V | 2.797 V |
| upper varactors `xmvar_*_hi` | 2.616 V | 2.458 V | 2.760 V |
| vbgp sink `xbias.xmgp_snka`, drain to bulk | 2.654 V | 2.440 V | 2.825 V |
| switches and pull-ups of the switched-out banks 0 to 2 | 2.40 to 2.55 V | 2.28 to 2.38 V | 2.49 to 2.67 V |
| ladder switch `xmv_sw` | 2.522 V | 2.376 V | 2.658 V |

## Cause

While `en` is low, the varactor ladder is open, so its taps and every varactor gate float up to vdd, the pull-ups hold each switched-out bank node at vdd, and vbgp with the pmos gate nets also sits at vdd (the design review's finding 53). The tank nodes sit at vcm, which is 0 V until the bias block has started. About 40 to 70 ns after `en_bias` rises, vcm steps to 1.0 V, the tanks follow it through the coils, and every net that is AC-coupled to a tank rises by the same step on top of vdd. A longer run of the same case at tt (600 ns) showed the gate nets peaking at 70 ns and then decaying, with vbgp still at 2.40 V after 600 ns.

## Fix

Not built. The bank nodes are the design review's finding 52 and vbgp its finding 53, each an open item of its own. The varactor gates and the ladder switch need the same treatment: whatever holds the coupled nets while disabled must hold them at a level that leaves room for vcm's 1 V step, or vcm must be up before the nets are released. The stress bench shows the result of any such change in its `bias_rise` case.
