# Charge pump: matching loop at the top of the window

The matching loop's integrator was a five-transistor amplifier with an lvt NMOS pair and a pfet diode load, and its output `match` drives the sink on `sn` at about 0.65 V. The pair's drains therefore sat between 0.65 and 0.9 V. Once `out` rose past about 1.1 V the pair's sources came up to its drains, the pair went into triode, and the integrator settled with a large input offset. The follower then carried the UP and DN difference.

## What the runs showed

`python3 -m vigiq.pump_match` (the `pump_match` bench) holds the pump idle, with both sides steered to the dummy, and ramps `out` at 40 mV a µs from 0.3 V to vdd − 0.3 V at codes 0, 16 and 31. It reads the current of each dummy-side switch and the dummy's voltage. Its sweep deck for slow, run with ngspice on signoff's slow header and settings and the pump as it was before this change, gave this at code 16.

| `out` | UP less DN | dummy less `out` | `match` |
|---|---|---|---|
| 0.55 V | −0.50 % | −2.6 mV | 0.647 V |
| 1.05 V | −0.54 % | −4.7 mV | 0.643 V |
| 1.15 V | −2.61 % | −21.0 mV | 0.654 V |
| 1.25 V | −7.35 % | −63.6 mV | 0.675 V |
| 1.35 V | −11.80 % | −128.0 mV | 0.693 V |

Code 0 reached −22 % at 1.35 V. The monitor's high threshold is 28/36 of vdd (1.33 V at slow), so a locked loop could sit in this region without a flag.

## Fix

The integrator now has an lvt NMOS pair and a pfet pair, and both fold into one cascoded NMOS mirror with pfet folding sources, as in the replica amplifier. The NMOS pair's drains sit about 0.32 V below vdd and the pfet pair's 0.27 to 0.35 V above vss, so one pair or both stay in saturation from 0.35 V to vdd − 0.35 V. `match` is the cascoded output and stays at 0.62 to 0.69 V. Each tail is a 2.4 µA copy of the pump's reference.

The first version used l = 0.5 µm folding sources and mirror devices at 4.85 µA. Their flicker noise, referred to the input through their transconductance, raised the pump's noise at 1 kHz about five times over the old loop (scratch `.noise` of the model bench's pump noise run, slow, 0.862 V, trim 14: 1.14 against 0.20 nA/√Hz). The folding sources are now 30/2 µm (2.5 to 3.4 µA) and the mirror 12/2 µm, which brought the noise back near the old figures (table below). Larger input pairs (16/2 and 8/2 µm) changed nothing, so they stayed at 8/1 and 4/1 µm.

## Result

`signoff sim signoff/vigiq.toml pump_match --corner tt,slow,fast`, schematic, no mismatch. The sweep gave the same figures before and after the preset change below. The worst figures are over 0.35 V to vdd − 0.35 V, which holds the monitor's window (8/36 to 28/36 of vdd) at every corner.

| Corner | Worst UP less DN | Worst dummy less `out` | Inside the window | `match` |
|---|---|---|---|---|
| tt | +0.38 % (code 0, 1.45 V) | −0.85 mV (code 31, 1.45 V) | +0.32 %, −0.43 mV | 0.647 to 0.683 V |
| slow | −0.44 % (code 0, 0.35 V) | −1.49 mV (code 31, 1.36 V) | +0.35 %, −1.02 mV | 0.625 to 0.680 V |
| fast | +0.41 % (code 0, 1.54 V) | −1.12 mV (code 31, 1.54 V) | +0.35 %, −0.29 mV | 0.619 to 0.691 V |

The same bench starts the pump from `en` low at code 16, with the bias block already on and `out` held at 0.35 V, vdd/2 and vdd − 0.35 V. The first version parked `match` at vss while disabled, so the sink started 25 µA short and `match` had to slew about 0.65 V. That took 0.71 to 1.86 µs without mismatch, and up to 4.9 µs in a mismatch sample at tt whose error stayed small while `match` was still low, so the integrator crept up. `match` is now held on `vn` while disabled, where the 20/1 µm sink takes about the source's 25 µA. The rows below are from that design (same `signoff sim` command, with the start runs 5.2 µs long). Settled means within 0.2 % and 0.5 mV of the final value. As the legs switch on, `match` is kicked 22 to 68 mV from its final value, and it returns with at most two reversals of decaying size (at tt, vdd − 0.35 V: +35, −16 and +5 mV within 0.1 µs), so the loop does not ring.

| Corner | Settled at 0.35 V | at vdd/2 | at vdd − 0.35 V | Final UP less DN |
|---|---|---|---|---|
| tt | 0.33 µs | 0.10 µs | 0.29 µs | −0.14 to +0.19 % |
| slow | 0.43 µs | 0.30 µs | 0.20 µs | −0.22 to +0.22 % |
| fast | 0.25 µs | 0.24 µs | 0.28 µs | −0.13 to +0.20 % |

## With mismatch

`signoff sim signoff/vigiq.toml pump_match --corner slow,tt,fast --samples 2 -j 1`, schematic, the kit's mismatch on every device with seeds 1 and 2. Each sweep instance and the start instance draw their own mismatch, so the start runs are other parts than the sweep. The worst figures are over 0.35 V to vdd − 0.35 V, with the code in brackets.

| Corner, sample | Worst UP less DN | Worst dummy less `out` | Settled after `en` | Final UP less DN at start |
|---|---|---|---|---|
| tt, 1 | −1.26 % (0) | −6.59 mV (0) | 0.22 to 0.29 µs | −0.65 to +0.55 % |
| tt, 2 | −2.83 % (0) | −8.38 mV (31) | 0.73 to 1.29 µs | −1.48 to −1.29 % |
| slow, 1 | −0.98 % (0) | −5.97 mV (16) | 0.35 to 0.46 µs | −0.48 to +0.41 % |
| slow, 2 | −2.57 % (0) | −7.89 mV (31) | 0.69 to 1.00 µs | −1.32 to −1.14 % |
| fast, 1 | −2.06 % (31) | −22.10 mV (31) | 0.15 to 0.21 µs | −0.81 to +0.73 % |
| fast, 2 | −3.08 % (0) | −8.20 mV (31) | 0.41 to 0.80 µs | −4.50 to −2.77 % |

In two of the six draws the loop ran out of range. In fast sample 1 the code 31 instance drove `match` to 0.05 V from `out` near 0.95 V upwards, and in fast sample 2 the start instance (code 16) ended with `match` near vss at all three points. In both the DN mirrors came out stronger than UP by more than the 25 µA that the fixed source can take back, so the sink was off and the loop could correct no further. The loop's ±25 µA was sized for the nominal difference of a few per cent, not for the mismatch of the UP and DN reference chains.

Where the loop is in range it tracks over the whole window and settles with at most two reversals, but no sample meets the nominal bounds of 1 % and 2 mV everywhere. The integrator nulls the dummy against `out` to its own offset, and the follower then carries a current set by the difference of the two amplifiers' offsets, about 0.4 % a mV at code 0. The worst point of every sweep instance had the dummy below `out`, by 6.0 to 22 mV, and the start instances ended between −15.5 and +3.5 mV. At about 0.15 fC a mV of shared charge (note on the charge at zero error), 8 mV is worth about 1.2 fC a cycle. The pump bench was not run with mismatch, so its charge and spur with these offsets are not known.

Pump noise, UP less DN with the loop closed, as the model bench's pump noise run takes it (scratch decks with signoff's headers, old and new pump side by side, in nA/√Hz). The new pump here is the one before the preset switch, which is off while `en` is high.

| Corner, `out` | Pump | 1 kHz | 10 kHz | 100 kHz | 1 MHz | 10 MHz | rms, 1 kHz to 100 MHz |
|---|---|---|---|---|---|---|---|
| slow, 0.862 V | old | 0.203 | 0.077 | 0.045 | 0.073 | 0.062 | 387 nA |
| slow, 0.862 V | new | 0.260 | 0.104 | 0.055 | 0.067 | 0.063 | 384 nA |
| slow, 1.26 V | old | 0.382 | 0.145 | 0.057 | 0.033 | 0.066 | 361 nA |
| slow, 1.26 V | new | 0.210 | 0.085 | 0.049 | 0.066 | 0.061 | 354 nA |
| tt, 0.793 V | old | 0.251 | 0.093 | 0.047 | 0.080 | 0.077 | 503 nA |
| tt, 0.793 V | new | 0.311 | 0.121 | 0.059 | 0.070 | 0.080 | 501 nA |
| tt, 1.35 V | old | 1.125 | 0.426 | 0.165 | 0.077 | 0.077 | 487 nA |
| tt, 1.35 V | new | 0.246 | 0.096 | 0.050 | 0.069 | 0.080 | 474 nA |
| fast, 0.923 V | old | 0.253 | 0.092 | 0.042 | 0.067 | 0.085 | 572 nA |
| fast, 0.923 V | new | 0.303 | 0.116 | 0.055 | 0.073 | 0.088 | 571 nA |
| fast, 1.44 V | old | 2.533 | 0.960 | 0.367 | 0.150 | 0.083 | 626 nA |
| fast, 1.44 V | new | 0.285 | 0.109 | 0.053 | 0.073 | 0.087 | 549 nA |

At the lock points the new loop is 20 to 35 % noisier below 100 kHz and equal above it. Near the window's top it is quieter than the old loop, whose integrator had lost its gain there. The model bench was not rerun on this pump.

## Later changes

The loop described here was replaced by one that nulls the follower's current through a sense resistor, with a 65 µA range, an eight-unit reference copy and a larger integrator. Its offset budget and runs are in the note on the matching loop under mismatch, and the integrator sizes and tail currents above no longer hold.
