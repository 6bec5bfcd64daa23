# QVCO: code 15 does not settle from the start-up kick at slow

The stress bench (`signoff sim signoff/vigiq.toml stress --corner slow`, extracted core, 125 C) runs the oscillator at code 15 with vctrl at each of the monitor's thresholds, from the start-up bench's 40 fC kick on each tank, and needs a settled swing 56 ns after `en` rises. At slow it did not get one, and the bench failed.

| Case | vctrl | Tank swing when en fell | Change over the last 4 ns |
|---|---|---|---|
| band15_low | 0.380 V | 0.000 V peak to peak | -70 % |
| band15_high | 1.330 V | 0.018 V peak to peak | +8 % |

## Cause

With every bank switched in, the tank's loss at slow and 125 C is close to what the core can cancel. At the low threshold the kick dies away, so the oscillator does not start at all. At the high threshold it grows by about 2 % a ns, so it would need some 200 ns more to reach its full swing. This agrees with the open item on the lowest bands, which saw code 15 grow by about 1.6 % a ns at the middle tap.

## Fix

Not built. The loop bench picks code 3 at slow, so code 15 is not a lock code there, and whether the band search visits it on its way was not checked. The core needs more small-signal margin at the highest capacitance, or the band search must keep away from codes that do not start. Until then the stress row has no value at slow, because its steady-swing cases at code 15 do not reach a steady swing.
