# rotation_detect: readout amplifier starved at slow and cold

We ran `benches/blocks/rotation_detect_tran.spice` at both temperature ends of each corner (ss at 1.71 V, tt at 1.8 V, ff at 1.89 V, each at −40 and 125 °C), through scratch copies with the `.lib` section, supply and `.temp` changed. `q_leads` sits within 0.3 mV of its rail in every case, with Q leading and with Q lagging by 90 degrees.

The readout amplifier is another matter. Its input pair takes the slave outputs after the two followers, and the follower drop grows as the thresholds rise. At ss and −40 °C the higher follower output is only 0.70 V, so the pair's tail has 8 mV across it and the amplifier's mirror carries 7 µA, where it was meant to carry about 100 µA. The output still goes to the right rail, because the other input is 0.4 V lower and fully off, but the amplifier pulls its output up with a few microamperes.

| Case, Q leading | Higher follower output | Tail drain | Mirror current |
|---|---|---|---|
| ss, −40 °C | 0.70 V | 8 mV | 7 µA |
| ss, 125 °C | 0.74 V | 52 mV | 29 µA |
| tt, −40 °C | 0.83 V | 60 mV | about 45 µA |
| ff, 125 °C | 0.99 V | 0.24 V | 85 µA |

We tried lower follower drops (nfet_01v8_lvt at 1, 2 and 4 µm, nfet_01v8 at 4 µm). The lvt follower at 2 µm gives 43 µA at ss and −40 °C, but at ff and 125 °C the lower input then sits at 0.87 V and stays on, so with Q lagging the amplifier's output only comes down to 0.29 V against 0.12 V today. Each choice moves the weak case from one corner to the other, so we kept the present followers. The fix that removes the trade is a readout whose input common mode does not depend on a follower threshold. It changes the amplifier's input devices, and it is not built.

The detector's `q_leads` rises 0.12 ns after `en` at ss and −40 °C (`rotation_detect_enable.spice` at the same six cases, 0.07 to 0.12 ns), and the controller reads it many nanoseconds later, so the low current costs no read.

## Margin at the crossings

We measured the readout at the two crossings that bound its current, slow_cold (ss, 1.71 V, −40 °C, high R and C) and fast_hot (ff, 1.71 V, 125 °C, low R and C). The runs are scratch copies of `rotation_detect_tran.spice` that include signoff's header for each crossing, with `en` rising at 2 ns and a 0 V ammeter in each branch of the amplifier (schematic). Levels and currents are averages from 10 to 14 ns.

| Figure | slow_cold, Q leading | slow_cold, Q lagging | fast_hot, Q leading | fast_hot, Q lagging |
|---|---|---|---|---|
| Follower outputs (`lsp`, `lsn`) | 0.697, 0.256 V | 0.256, 0.697 V | 0.813, 0.528 V | 0.529, 0.813 V |
| Tail drain (`c_s_t`) | 7.6 mV | 0 V | 0.129 V | 38 mV |
| Mirror branch current | 7.2 µA | 0 | 56 µA | 10.3 µA |
| Output branch current | 0 | 10.3 µA | 4.2 µA | 10.8 µA |
| `conv` (before the output inverter) | 1.707 to 1.714 V | −4 to 4 mV | 1.682 to 1.699 V | 51 to 68 mV |
| `q_leads` | 1.710 V | 0.06 mV at most | 1.710 V | 0.28 mV at most |
| `q_leads` final after `en` rises | 0.12 ns | 1.16 ns | 0.08 ns | 0.36 ns |

At slow_cold the amplifier's tail has no headroom in either state. With Q leading, the mirror pulls `conv` up with 7.2 µA. With Q lagging, the input on `lsn` pulls `conv` down by itself as a common-source stage, and the tail plays no part. Both levels still land within 7 mV of the rails, and the output inverter restores them fully.

With Q lagging, `q_leads` pulses high right after `en` rises, because `conv` is held at vdd while disabled and the NOR releases before `conv` has fallen. The pulse lasts until 1.16 ns after the edge at slow_cold and 0.36 ns at fast_hot. The controller takes its first read 528 ns after the edge, so the margin on timing is more than two orders of magnitude and the low current costs no read. The margin on levels is the distance of `conv` from the output inverter's threshold near vdd/2, at least 0.78 V at both crossings.

