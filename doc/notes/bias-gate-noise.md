# Bias: flicker noise on the stack gate bias

The change below was made and run on a scratch copy of the tree at tt only, and it is not yet in
`spice/bias.spice`. The slow and fast corners, the loop, start-up and qvco benches have not been run with it, and
it goes into the design once they have. Until then the `jitter` row stays open with the figures of the design as
it stands.

The pmos stack gates take `vbgp`, which the bias block makes as vdd minus a pfet replica and a 55 kΩ drop at 10 µA. Any noise in that 10 µA appears on `vbgp` times about 60 kΩ, and the oscillator turns it into frequency at several hundred MHz/V. The first bias block took the 10 µA from a w=0.5, l=0.5 sink on `vbn`, whose own diode is w=1, l=0.5. Those two small devices had the most flicker in the block, and the model bench put the jitter from `vbgp` at 1.52 to 1.78 ps at tt, over the specification's 1.5 ps for the whole loop (model note on the stack gate bias).

A scratch `.noise` run of the bias block alone (tt, 27 C, schematic, outputs unloaded) splits the noise on `vbgp` from 10 kHz to 40 MHz as follows.

| Device | Before (µV rms) | After (µV rms) |
|---|---|---|
| `vbgp` sink | 673 | 222 and 140 (stack of two) |
| its mirror diode (`vbn` diode before) | 462 | 161 (upper device) |
| error amplifier loads, each | 172 | 175 |
| `vbgp` in total | 866 | 486 |
| `vbgn` in total | 235 | 193 |

The spot noise on `vbgp` is 2.98, 1.14 and 0.38 µV/√Hz at 10 kHz, 100 kHz and 1 MHz before, and 0.95, 0.38 and 0.19 µV/√Hz after. The integrated totals after the change are inflated by the smaller capacitor on `vbgp` (see below), because this run leaves out the 34 pF of gate nets that filter it in the core.

## Proposed fix

The sink gets its own mirror, fed with 20 µA from a copy of the `vbn` source (`xmgp_src`), so the `vbn` diode no longer reaches `vbgp`. Device by device:

| Device | Now | Proposed |
|---|---|---|
| `xma_ldl`, `xma_ldr` | nfet w=2 l=1 | nfet w=4 l=2 |
| `xmgp_snk` | nfet w=0.5 l=0.5 on `vbn` | removed |
| `xmgp_src` | | pfet w=4 l=1 on `ibias`, 20 µA |
| `xmgp_dioa`, `xmgp_diob` | | stacked nfet diode, w=2 nf=2 l=1.09 each |
| `xmgp_snka`, `xmgp_snkb` | | stacked nfet sink, w=1 nf=2 l=1 each, 10 µA |
| `xmgp_mpark` | | nfet w=0.5 l=0.15, parks the new mirror |
| `xcgp` | 30 x 30 µm MIM | 15 x 15 µm MIM |
 Diode and sink are each a stack of two devices with the old finger widths (1 µm for the diode, 0.5 µm for the sink) at l of about 1, which gives them eight times the gate area of the old pair at the same ratio. The error amplifier's mirror loads went from w=2, l=1 to w=4, l=2, because their flicker reaches every current through `ibias` and sets most of the `vbgn` noise. The added current would be 21 µA at tt.

## Keeping the bias points

The oscillator's tuning and start-up were set up around the old bias points, so every output had to stay within 10 mV. A plain w=4, l=4 mirror at the same ratio moved `vbgp` by -54 mV at tt and -98 mV at ss, because the narrow short sink carried 8 % to 16 % less than its nominal 10 µA there, and wider or longer fingers did not track that either. The stack keeps the finger widths, and the diode's length (1.09 µm against the sink's 1 µm) trims the level. Scratch `.op` runs of the bias block with `en` high give:

| Corner | `vbgp` before (V) | `vbgp` after (V) | Change (mV) |
|---|---|---|---|
| tt, 1.8 V, 27 C | 0.4741 | 0.4671 | -7.0 |
| ss, 1.71 V, 125 C | 0.5706 | 0.5667 | -3.9 |
| ff, 1.89 V, -40 C | 0.4321 | 0.4389 | +6.8 |

`vbgn`, `vcm`, `vbn` and `ibias` moved by less than 0.1 mV at all three corners. In the settling run below (ss, high R and C), `vbgp` ends at 0.577 V against 0.578 V before.

## Settling after enable

When `en_bias` rises, `vcm` kicks the pmos gate nets up to about 2.6 V, and the sink has to pull them back through `vbgp`. In a transient of the bias block and the oscillator with its coils (core disabled, ss, 1.71 V, 125 C, high R and C, `en_bias` at 100 ns, 60 µs), the gate nets came within 10 mV of their final value 17.46 µs after enable before the change. The longer sink has less drain-induced current while the net is far above its final value, so the new mirror was slower: 17.80 µs with single devices and `xcgp` at 1.9 pF, and 17.63 µs with the stacks and `xcgp` at 1.0 pF. The gate nets themselves put 34 pF on `vbgp` through 10 kΩ each, so `xcgp` adds little filtering. It was cut to 0.5 pF, which gives 17.38 µs. The error amplifier's loads were first tried at w=8, l=4, where the follower's source overshot by 21 % at enable, so they stay at l=2.

## Jitter

With the change the model bench gave 0.94 ps at tt (`signoff sim signoff/vigiq.toml model --corner tt` on the scratch copy, schematic, 505 s of CPU), with a bandwidth of 2.80 MHz and 64.0 degrees of margin. The table compares it with the last figures in the model results note, which come from an earlier tree (second filter revision) and were not run again here.

| Source | Before (ps) | After (ps) |
|---|---|---|
| `vbgp` | 1.78 | 0.69 |
| `vbgn` | 0.76 | 0.44 |
| pump | 0.47 | 0.46 |
| QVCO | 0.08 | 0.08 |
| Total | 1.99 | 0.94 |

The same run measured -414 MHz/V from `vbgp` and 474 MHz/V from `vbgn`. The slow and fast corners have not been run with the change.
