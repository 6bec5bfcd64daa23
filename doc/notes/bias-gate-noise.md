# Bias: flicker noise on the stack gate bias

The pmos stack gates take `vbgp`, which the bias block makes as vdd minus a pfet replica and a 55 kΩ drop at 10 µA. Any noise in that 10 µA appears on `vbgp` times about 60 kΩ, and the oscillator turns it into frequency at 390 to 510 MHz/V. The first bias block took the 10 µA from a w=0.5, l=0.5 sink on `vbn`, whose own diode is w=1, l=0.5. Those two small devices had the most flicker in the block, and they set most of the jitter.

## Design

The sink now has a mirror of its own. A copy of the `vbn` source (`xmgp_src`, 20 µA from `ibias`) feeds a stacked diode, and a stacked sink mirrors it at half the ratio, so the `vbn` diode no longer reaches `vbgp`. Diode and sink are each two devices in series with the old finger widths (1 µm for the diode, 0.5 µm for the sink) at a length of about 1 µm, which gives them eight times the gate area of the old pair at the same ratio. The error amplifier's mirror loads were made larger too, because their flicker reaches every current through `ibias` and sets most of the `vbgn` noise.

| Device | Before | As built |
|---|---|---|
| `xma_ldl`, `xma_ldr` | nfet w=2 l=1 | nfet w=4 l=2 |
| `xmgp_snk` | nfet w=0.5 l=0.5 on `vbn` | removed |
| `xmgp_src` | | pfet w=4 l=1 on `ibias`, 20 µA |
| `xmgp_dioa`, `xmgp_diob` | | stacked nfet diode, w=2 nf=2 l=1.09 each |
| `xmgp_snka`, `xmgp_snkb` | | stacked nfet sink, w=1 nf=2 l=1 each, 10 µA |
| `xmgp_mpark` | | nfet w=0.5 l=0.15, parks the new mirror while disabled |
| `xcgp` | 30 x 30 µm MIM | 15 x 15 µm MIM (0.5 pF) |

The block draws 21 µA more at tt (0.716 mA against 0.696 mA).

A scratch `.noise` run of the bias block alone (tt, 27 C, schematic, outputs unloaded) splits the noise on `vbgp` from 10 kHz to 40 MHz as follows. The totals after the change are inflated by the smaller `xcgp`, because this run leaves out the 34 pF of gate nets that filter `vbgp` in the core.

| Device | Before (µV rms) | After (µV rms) |
|---|---|---|
| `vbgp` sink | 673 | 222 and 140 (stack of two) |
| its mirror diode (`vbn` diode before) | 462 | 161 (upper device) |
| error amplifier loads, each | 172 | 175 |
| `vbgp` in total | 866 | 486 |
| `vbgn` in total | 235 | 193 |

The spot noise on `vbgp` went from 2.98, 1.14 and 0.38 µV/√Hz at 10 kHz, 100 kHz and 1 MHz to 0.95, 0.38 and 0.19 µV/√Hz.

## Bias points

The oscillator's tuning and start-up were set up around the old bias points, so every output had to stay within 10 mV. A plain w=4, l=4 mirror at the same ratio moved `vbgp` by -54 mV at tt and -98 mV at ss, because the narrow short sink carried 8 % to 16 % less than its nominal 10 µA there, and wider or longer fingers did not track that either. The stack keeps the finger widths, and the diode's length (1.09 µm against the sink's 1 µm) trims the level.

`.op` runs of the bias block with `en` high, before and after, gave the following `vbgp` (scratch decks on `spice/bias.spice`, schematic). `vbgn`, `vcm`, `vbn` and `ibias` moved by less than 0.1 mV in every run.

| Corner | `vbgp` before (V) | `vbgp` after (V) | Change (mV) |
|---|---|---|---|
| tt, 1.8 V, 27 C | 0.4741 | 0.4671 | -7.0 |
| ss, 1.71 V, 125 C, high R and C | 0.5784 | 0.5771 | -1.3 |
| ff, 1.89 V, -40 C, low R and C | 0.4312 | 0.4350 | +3.9 |
| ss, 1.71 V, 125 C, typical R and C | 0.5706 | 0.5667 | -3.9 |
| ff, 1.89 V, -40 C, typical R and C | 0.4321 | 0.4389 | +6.8 |

## Settling after enable

When `en_bias` rises, `vcm` kicks the pmos gate nets up to about 2.6 V, and the sink has to pull them back through `vbgp`. We ran a transient of the bias block and the oscillator with its coils (core disabled, ss, 1.71 V, 125 C, high R and C, `en_bias` at 100 ns, 60 µs). The gate nets came within 10 mV of their final value 17.38 µs after enable, against 17.46 µs before the change. The controller waits 4096 reference cycles (32.8 µs) after `en_bias`, about twice that.

The longer sink has less drain-induced current while the net is far above its final value, so the new mirror was slower at first: 17.80 µs with single devices and `xcgp` at 1.9 pF, and 17.63 µs with the stacks and `xcgp` at 1.0 pF. The gate nets put 34 pF on `vbgp` through 10 kΩ each, so `xcgp` adds little filtering, and it was cut to 0.5 pF. The error amplifier's loads were first tried at w=8, l=4, where the follower's source overshot by 21 % at enable, so they stay at l=2.

## Jitter

The model bench (`signoff sim signoff/vigiq.toml model --corner X`, schematic) gives the following on the tree with this bias block. The runs took 558, 497 and 617 s of CPU.

| Figure | tt | slow | fast |
|---|---|---|---|
| Jitter, 10 kHz to 40 MHz (ps), limit 1.5 | 0.98 | 1.08 | 1.13 |
| of which `vbgp` (ps) | 0.72 | 0.87 | 0.65 |
| of which `vbgn` (ps) | 0.46 | 0.12 | 0.84 |
| of which pump (ps) | 0.45 | 0.59 | 0.40 |
| of which QVCO (ps) | 0.08 | 0.15 | 0.06 |
| `vbgp` sensitivity (MHz/V) | -414 | -514 | -391 |
| `vbgn` sensitivity (MHz/V) | 474 | -113 | 914 |
| Bandwidth (MHz) | 2.64 | 2.73 | 3.13 |
| Phase margin (degrees) | 64.9 | 63.0 | 62.8 |

At fast `vbgn` is now the largest source, because the oscillator is twice as sensitive to it there as at tt.

These runs had the varactor ladder before the change described in the note on varactor gate stress. The same bench at fast on the tree with that change and the model's varactor network gave 1.22 ps, of which `vbgp` 0.71 ps and `vbgn` 0.90 ps, with a bandwidth of 2.63 MHz and 64.1 degrees of margin (478 s of CPU). Slow and tt were not rerun on it.

## Attempts

1. The first bias block, with the `vbgp` sink on `vbn`. The model bench gave 1.90, 1.78 and 2.04 ps at tt, slow and fast, of which `vbgp` 1.69, 1.67 and 1.60 ps (CI run of commit 3514202).
2. The block above. The model bench gave 0.98, 1.08 and 1.13 ps, which meets the row at all three corners. The start-up bench at slow (`signoff sim signoff/vigiq.toml startup --corner slow`, schematic) gave 0 reversed starts at -40 and 125 C with it, with tank swings of 1.395 and 1.131 V, in 494 s of CPU. The crossings have no model run.
