# I/Q error under mismatch misses 2° at slow

With 20 mismatch samples at slow (`signoff sim signoff/vigiq.toml qvco --corner slow --samples 20 -j 1`, schematic, with the core as it was before its pmos footer rail) the I/Q error ranged from 0.38 to 2.31°. Sample 12 missed the specification's 2° and 13 of the 20 missed the 1° stretch. The rms error of a single phase pair over the 20 samples was 0.89°. At tt and fast the first four samples gave 0.51 to 1.08° and 0.48 to 0.76°. A rerun at slow with the current core gave 0.43 to 2.53°, with 3 of 20 samples over 2°.

## Where the error comes from

Each sample's error can be split into the tanks' own share, taken from the zero crossings of the tank differentials, and the rest, which lies between a tank crossing and the buffer's output crossing. In slow sample 12 the tanks contributed 0.16 to 0.18° per edge and the rest 0.1 to 1.1° per edge. The four buffer delays in that sample spread from 30.97 to 32.33 ps, which is 2° at 4 GHz, while the slope and the common mode of the tank differentials at the four crossings agreed within 0.1 mV/ps and 2 mV.

A buffer's delay spread on its own was measured with 40 transient samples of the kit's `ss_mm` at 125 °C and 1.71 V, driven by a 0.34 V peak sine (the tank amplitude at slow) with ideal 100 fF loads. Each group of devices was matched in turn by giving it a huge `mult`, which the kit's models use only to scale mismatch.

| Devices matched | Delay spread (rms) |
|---|---|
| none | 0.33 ps |
| input pairs | 0.16 ps |
| tail reference and tail | 0.33 ps |
| load resistors | 0.29 ps |
| select switches and their drivers | 0.35 ps |

On its own the buffer is thus dominated by the pair's threshold mismatch (4.2 mV rms input offset from 150 DC samples at 0.95 V common mode). The same trick in a copy of one slow sample of the full bench (sample 11 of the attempt with 64 µm pairs below) gave 0.54° with every buffer device matched, 0.99° with the pairs matched, 1.10° with the loads matched and 1.42° with the references matched. Note that any added `mult` moved that run's frequency from 3.920 to 3.896 GHz, so those four runs compare with each other and not with the original 2.50°. In the oscillator, the loads and the tail references count about as much as the pairs, which the block bench does not show.

## Attempts

| Attempt | Run | Result |
|---|---|---|
| 1. Wider pairs, 48 µm, in the block bench | 40 samples as above | delay spread 0.31 to 0.33 ps against 0.35 to 0.38 ps, within the estimate's ±11 % |
| 2. Two 600 Ω loads in parallel, with and without 48 µm pairs, in the block bench | 40 samples | 0.23 to 0.30 ps |
| 3. 64 µm pairs in the oscillator | `qvco` at slow, 12 of 20 samples before the run was stopped | 0.24 to 2.50°, pair rms 0.90°, no better than 24 µm. The frequency fell by 1.8 % (3.985 to 3.912 GHz nominal). |
| 4. Local references at four times the current (80 µA, the vbn copy as four unit fingers, 16 µm pfets, a 32/1 diode) with the l = 1 µm tails, in the oscillator | scratch copies of the `qvco` deck at slow, samples 1 and 2, paired with the same samples of the l = 0.5 µm design | 1.92° and 1.49° against 1.86° and 1.31°, with the buffer swing down from 0.39 to 0.36 V. The l = 1 µm tails alone gave 1.99°, 1.40° and 1.03° against 1.86°, 1.31° and 1.17° on samples 1 to 3 |

We went back to 24 µm pairs, because attempt 3 cost tank capacitance and bought nothing. Attempt 4 did not help either. The error kept its sign and size on each phase pair from one variant to the next, so the local references are not what sets it in these samples, and we kept the 20 µA references. The scratch decks of attempt 4 ran in ngspice's default compatibility mode, while signoff sets `ngbehavior=hsa`, so their samples are other draws than signoff's samples of the same number and compare only with each other.

With the l = 1 µm tails and the current bias block, 20 samples at tt gave 0.30 to 1.78° and 5 samples at slow 0.89 to 1.47° (note on the qvco bench). The row stays pending until slow and fast have run with 20 samples. The remaining candidates are a shared, better-matched tail reference in place of the four local ones and larger loads, each to be judged on the oscillator bench with 20 samples, since the block bench misjudged their weight. A larger tank amplitude at slow (0.34 V a node against 0.46 V at tt) would lower every share in proportion.

## On the extracted core

The CI run of commit bf2c862 ran the qvco bench on the extracted core with 20 samples at each corner. Only
slow missed, in two samples (2.45° and 2.17°). The error follows the tank amplitude closely, as a delay
spread set by input-referred offsets divided by the tank's slope should:

| Corner | Mean tank amplitude a node | rms I/Q error | Worst I/Q error |
|---|---|---|---|
| tt | 0.428 V | 0.97° | 1.82° |
| slow | 0.304 V | 1.34° | 2.45° |
| fast | 0.537 V | 0.87° | 1.48° |

From tt to slow the amplitude falls by a factor of 1.41 and the rms error rises by 1.39. The core alone gives
0.11° at slow (core bench), so the samples' spread is the buffers'. Bringing the worst sample at slow to 1.8°
needs about 1.36 times the amplitude there, close to the tt amplitude, or buffers with about half the
variance of their offsets at the same slope (twice the area of the pairs, the loads and the tail reference
together, since the earlier matching runs showed each of the three carrying a similar share). The runs
below try both. A larger amplitude at every corner would raise the varactors' peak voltage at fast, which is
already within 0.09 V of the kit's 1.95 V.

Three more runs were made as scratch copies of the tree of commit 70832a9, each with
`signoff sim signoff/vigiq.toml qvco --corner slow` and its 20 samples on the extracted core:

| Attempt | Change | Mean tank amplitude | rms I/Q error | Worst I/Q error |
|---|---|---|---|---|
| none (CI run of 92d1704) | | 0.304 V | 1.34° | 2.45° |
| 5. More stack current | the nmos stack gate resistor in the bias block at 36 µm in place of 29 µm (about 0.08 V more overdrive) | 0.347 V | 1.17° | 2.21° |
| 5b. More stack current again | the same resistor at 46 µm (about 0.19 V more overdrive than the design) | 0.345 V | 1.15° | 2.27° |
| 6. Larger buffers | every buffer's input pairs at 48 µm (twice the area) and each load as two 600 Ω resistors in parallel (four times the area) | 0.297 V | 1.34° | 2.00° |

Attempt 5 lowered the rms error by 13 % for 14 % more amplitude, as the analysis above expects. Attempt 5b
bought no more amplitude at slow, so something other than the gate bias holds the tank there near 0.35 V a
node, most likely the stacks' headroom at 1.71 V (not measured). The same 5b netlist at fast (`signoff sim
signoff/vigiq.toml qvco --corner fast --samples 2`) drove the tank nodes from 0.09 to 1.71 V, and the bench
stopped on both samples because the four outputs no longer ran at one frequency. A larger gate bias at every
corner is therefore no way to the row.

Attempt 6 left the rms error where it was. Its worst sample met 2° only by chance. The kit draws mismatch device by device, so
a netlist with more devices gives other draws under the same seeds (its sample 20 fell from 2.45° to 1.08°
while sample 4 rose to 2.00°). The pairs and the loads are therefore not what sets the spread at slow. Note
that the larger pairs also cost 2 % of amplitude through their capacitance on the tanks.
