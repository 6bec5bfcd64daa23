# rotation_detect: readout amplifier starved at slow and cold

We ran `benches/blocks/rotation_detect_tran.spice` at both temperature ends of each corner (ss at 1.71 V, tt at 1.8 V, ff at 1.89 V, each at −40 and 125 °C), through scratch copies with the `.lib` section, supply and `.temp` changed. `q_leads` sits within 0.3 mV of its rail in every case, with Q leading and with Q lagging by 90 degrees.

The readout amplifier is another matter. Its input pair takes the slave outputs after the two followers, and the follower drop grows as the thresholds rise. At ss and −40 °C the higher follower output is only 0.70 V, so the pair's tail has 8 mV across it and the amplifier's mirror carries 7 µA, where it was meant to carry about 100 µA. The output still goes to the right rail, because the other input is 0.4 V lower and fully off, but the amplifier pulls its output up with a few microamperes.

| Case, Q leading | Higher follower output | Tail drain | Mirror current |
|---|---|---|---|
| ss, −40 °C | 0.70 V | 8 mV | 7 µA |
| ss, 125 °C | 0.74 V | 52 mV | 29 µA |
| tt, −40 °C | 0.83 V | 60 mV | about 45 µA |
| ff, 125 °C | 0.99 V | 0.24 V | 85 µA |

We tried lower follower drops (nfet_01v8_lvt at 1, 2 and 4 µm, nfet_01v8 at 4 µm). The lvt follower at 2 µm gives 43 µA at ss and −40 °C, but at ff and 125 °C the lower input then sits at 0.87 V and stays on, so with Q lagging the amplifier's output only comes down to 0.29 V against 0.12 V today. Each choice moves the weak case from one corner to the other, so we kept the present followers. The fix that removes the trade is a readout whose input common mode does not depend on a follower threshold, and that is left for the next revision of the block.

The detector's `q_leads` rises 0.12 ns after `en` at ss and −40 °C (`rotation_detect_enable.spice` at the same six cases, 0.07 to 0.12 ns), and the controller reads it many nanoseconds later, so the low current costs no read.
