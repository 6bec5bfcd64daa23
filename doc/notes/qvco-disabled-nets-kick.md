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

Two changes remove the step, and a third keeps the varactor gates at their bias through the oscillator's own enable.

1. vcm ramps at both edges. The bias block's output gate `cg_n` carries 12.9 pF, so the string's 40 uA raises it at about 3 V a us and vcm comes up over roughly 0.5 us. Its park device is now 8 um long and drains vcm with about 15 uA, over several us. The slowest network coupled to a tank (the stack gate nets, 10 kOhm and 7.4 pF) settles in about 75 ns, so each coupled net follows vcm within a few tens of mV instead of taking its whole step.
2. The switched-out bank nodes hang on their tank nodes, so they move with vcm (note on the bank switch rating).
3. The varactor ladder lost its enable switch and stays biased while the core is disabled. With the switch at the top (taps parked at vss) the enable edge at the top of the vctrl window put 2.0 V between a lower varactor's gate and its well at fast, while the gates charged from vss and the tank already swung about them. The ladder now draws its 30 uA whenever vdd is up. With vctrl at vss and 125 C the upper group's source and drain junctions pass 6 to 9 uA from vb_sd into vctrl (scratch `.op` of the core with en low, schematic), which only lifts an idle vctrl.

vbgp's park is the design review's finding 53 and is mended in the bias block apart from these changes.

## Result

The same bench at fast (extracted core, vbgp still parked at vdd) with the ramp and the always-biased ladder:

| Case | Before | After |
|---|---|---|
| bias_rise, varactors | 2.797 V | under 1.95 V |
| bias_rise, bank switches and pull-ups | 2.49 to 2.67 V | under 1.95 V |
| bias_rise, ladder switch | 2.658 V | removed |
| bias_rise, `xbias.xmc_src`, `xmo_n` | 2.009 V | under 1.95 V |
| bias_rise, `xbias.xmc_sw` (vcm divider switch), `xmgp_src` | 1.994 and 1.978 V | 1.994 and 1.961 V, not mended |
| bias_fall, `xbias.xma_inn` | 1.951 V | under 1.95 V |
| bias_rise and bias_fall, vbgp sink | 2.825 V | 2.617 V and 2.098 V (finding 53) |

At tt the vbgp sink was the only device over 1.95 V (2.496 V in bias_rise).
