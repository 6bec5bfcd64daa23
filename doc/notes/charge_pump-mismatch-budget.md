# Charge pump: matching loop under mismatch

The matching loop now nulls the current that the follower carries, instead of the dummy's distance from `out`. The follower drives the dummy through a kit resistor of about 10 kohm (`xsense`, from its output `drive` to `dummy`), and the integrator compares the two ends of that resistor. Its output `match` sets the sink `xmt_sink` (52/1 um) on `sn` against a fixed source `xmt_src` of nine source units, about 65 uA, so DN can move 65 uA either way. With the follower's current at zero, UP equals DN to within the integrator's own offset over 10 kohm, about 0.1 uA a mV. The dummy then sits at `out` less the follower's offset.

## Why the old loop could not get there

The old integrator compared `dummy` with `out`. That holds the dummy on `out` to the integrator's offset, but the follower is then left with its own offset against the integrator's, and it carries that difference times its transconductance (about 0.4 mS) as a standing current into the dummy. This current is UP less DN. The follower's input pair has its gates on `out` and must stay small to keep the model bench's filter fit, so its offset sets a floor that no change to the integrator removes.

We first built the larger loop with `out` still as the reference (eight-unit reference copy, the 65 uA range, 5.1 pF, larger integrator pairs, folds and mirror, with `out` reaching the integrator through a kit resistor). Its budget at tt still gave ±2.3 % at code 0 with `out` at 0.35 V and ±3.2 % at 1.45 V (3 sigma). The lvt pair `xan1`/`xan2` alone held 0.55 % rms a device there.

## Offset budget

`vigiq/pump_budget.py` runs under the `pump_match` bench with `PUMP_MATCH_RUN=budget`, and `make pump-budget` runs it at tt, slow and fast. The pump idles with `out` held by a source at 0.35 V and vdd − 0.35 V, at codes 0 and 31, and the loop closed. Each device group in turn has its threshold moved by 2 mV (the kit's `delvto`, changed with `alter`), and an operating point gives UP less DN, dummy less `out`, the sink current and `match`. A group's rms share is the change times the device's sigma over the shift, over the root of the number of devices in the group. The sigma is the kit's `sw_mm_vth0` constant over the root of W L, with the geometry factor that the kit applies to `nfet_01v8`. The kit draws no mobility mismatch for these devices (its line is commented out in the models), so only the threshold is budgeted. Unit legs that the code switches off are left out of their group, and so are the steering switches to `out` and the preset switch, which are off while the pump idles.

Budgets at tt (`PUMP_MATCH_RUN=budget signoff sim signoff/vigiq.toml pump_match --corner tt --samples 0`), 3 sigma:

| Design | Code | UP less DN at 0.35 V | at vdd − 0.35 V | dummy less `out` | sink |
|---|---|---|---|---|---|
| 2 pF loop, 25 uA range (before) | 0 | −0.27 ± 6.2 % |  | ± 13.8 mV | 26 ± 22 uA |
| larger loop referred to `out` | 0 | −0.41 ± 2.31 % | +0.30 ± 3.24 % | ± 6.7 mV | 61 to 66 ± 16 uA |
| larger loop referred to `out` | 31 | −0.11 ± 0.63 % | +0.08 ± 0.89 % | ± 6.7 mV | 56 to 71 ± 37 uA |
| sensed loop, first sizing | 0 | −0.01 ± 0.48 % | −0.00 ± 0.58 % | ± 7.9 mV | 61 to 65 ± 16 uA |
| sensed loop, first sizing | 16 | −0.00 ± 0.25 % | −0.00 ± 0.30 % | ± 7.9 mV | 61 to 67 ± 23 uA |
| sensed loop, first sizing | 31 |  | −0.00 ± 0.16 % | ± 7.9 mV | 57 ± 34 uA |
| sensed loop, commit 36017fe | 0 | −0.01 ± 0.48 % | −0.00 ± 0.58 % | ± 9.1 mV | 61 to 65 ± 16 uA |
| sensed loop, commit 36017fe | 31 | +0.01 ± 0.77 % |  | ± 9.1 mV | 71 ± 37 uA |

The first row is the pump of commit 1b48faf, at code 0 and 0.35 V only. The loop referred to `out` was a scratch netlist and never committed, and the first sizing of the sensed loop is commit c0f1c25, which had four pfet and eight nfet output cascodes a side in the follower, a 1/2 um mirror and a 100 kohm input resistor. Its largest shares were the follower's mirror `xam` (1.0 % a side), the integrator's mirror (0.59 %), the follower's folds (0.55 %), the integrator's pfet pair (0.52 %) and the follower's pfet pair (0.34 %). The reference copy into the source side (`xncp`, two units then) held 3.6 uA of the sink's spread a device, which is why it is now eight units a side. In the sensed loop the largest shares of UP less DN are the integrator's lvt pair (0.12 % a device), its folds (0.06 %) and its mirror (0.04 %). The follower no longer appears there, and its offset goes to the dummy instead.

The last two rows are from one run on the committed pump, with a single worker on a loaded machine. It ran past the bench's time-out (then 20 minutes) during code 31 at vdd − 0.35 V, so that point is missing and the rest was read from the decks' logs with the same functions. At code 31 the largest shares of UP less DN came from small devices with large sigmas (the integrator's cascode `xmt_nc2` 0.12 %, its tail 0.07 %, a reference cascode 0.07 %), which should barely move the current. Their 2 mV shift changes the current by about 0.15 µA, near the operating point's own scatter at 430 µA, so these shares are probably overstated and the ±0.77 % at code 31 is an upper figure. The dummy's budget is held by the follower's mirror `xam` (1.5 mV a side at 0.35 V), its pfet pair (1.3 mV) and, at the top, its lvt pair (1.7 mV). The sink's spread at code 31 is held by the eight-unit reference copy (3.2 µA a device). The budget at every corner, with a tighter tolerance, is below.

## Budget at every corner

A first run at fast gave ±3.8 % at code 0 with `out` at the top, held by cascodes and reference devices whose threshold barely moves the current (`xmt_nc1`, `xncpc5`). Their 2 mV shift changes the current by parts in 1e4, under the default reltol of 1e-3, so the shares were the solver's scatter between operating points. The budget deck now sets reltol to 1e-6. With it, `PUMP_MATCH_RUN=budget BUDGET_WORKERS=4 signoff sim signoff/vigiq.toml pump_match --corner C --samples 0` on the committed pump gave, at 3 sigma:

| Corner | Code 0, 0.35 V | Code 0, vdd − 0.35 V | Code 31, 0.35 V | Code 31, vdd − 0.35 V | dummy less `out` | sink, lowest |
|---|---|---|---|---|---|---|
| tt | ±0.48 % | ±0.58 % | ±0.13 % | ±0.16 % | ±9.1 mV | 22 uA |
| slow (default reltol) | ±0.45 % | ±0.63 % | ±0.12 % | ±0.17 % | ±8.4 mV | 31 uA |
| fast | ±0.48 % | ±0.55 % | ±0.13 % | ±0.15 % | ±9.1 mV | 5 uA |

The slow run used the default reltol, but its largest shares are the integrator's input pair, folds and mirror, as at tt and fast, so it shows no scatter. Every point is under 1 % at 3 sigma, and the sink stays inside its range at every corner. The largest shares are the integrator's lvt pair (0.12 % a device), its folds and its mirror.

## Result

All runs below are schematic, on commit 36017fe.

Without mismatch, `signoff sim signoff/vigiq.toml pump_match --corner tt,slow,fast -j 3` gave these worst figures between 0.35 V and vdd − 0.35 V at codes 0, 16 and 31.

| Corner | UP less DN (row `pump_match`) | dummy less `out` (row `pump_dummy`) | Settled after `en` | Reversals |
|---|---|---|---|---|
| tt | +0.050 % | −0.85 mV | 0.25 to 0.28 µs | 2 |
| slow | +0.068 % | −1.71 mV (code 31, 1.36 V) | 0.31 to 0.35 µs | 2 |
| fast | +0.038 % | −0.63 mV | 0.26 to 0.30 µs | 3 |

With the kit's mismatch, `signoff sim signoff/vigiq.toml pump_match --corner tt,slow,fast -j 2 --samples 2` (seeds 1 and 2) gave the following. The first two columns are the worst over the range and over the monitor's window, and the start columns cover the three start points at code 16.

| Corner, sample | UP less DN, range | UP less DN, window | dummy less `out`, range | Settled after `en`, reversals | Final UP less DN at start |
|---|---|---|---|---|---|
| tt, 1 | +0.108 % | +0.100 % | −3.46 mV | 0.24 to 0.37 µs, 3 | −0.035 to +0.032 % |
| tt, 2 | +0.201 % | +0.201 % | +6.29 mV | 0.27 to 0.30 µs, 3 | +0.005 to +0.077 % |
| slow, 1 | +0.101 % | +0.101 % | −3.01 mV | 0.30 to 0.43 µs, 2 | −0.025 to +0.031 % |
| slow, 2 | +0.244 % | +0.244 % | +6.26 mV | 0.30 to 0.40 µs, 2 | +0.010 to +0.094 % |
| fast, 1 | +0.099 % | +0.088 % | −3.41 mV | 0.20 to 0.40 µs, 4 | −0.043 to +0.027 % |
| fast, 2 | +0.164 % | +0.164 % | +6.31 mV | 0.19 to 0.32 µs, 3 | −0.002 to +0.067 % |

Every draw stays in range and under 0.25 %, against 1 %. Each seed gives nearly the same figures at every corner, so the six draws are closer to two parts than six. The dummy now sits 3 to 6.3 mV from `out` in the samples, against 6 to 22 mV with the old loop, and its 3-sigma budget at tt is 9.1 mV. At about 0.15 fC a mV of shared charge (note on the charge at zero error), 6 mV is worth about 0.9 fC a cycle.

The filter fit of the model bench was checked with a scratch script that calls `filter_values` of `model/bench.py` on signoff's headers for each corner, at the lock points of the pump bench results (0.793, 0.862 and 0.923 V). The worst misfit is 0.060, 0.070 and 0.069 at tt, slow and fast against 0.15, where the pump before this change gave 0.061, 0.060 and 0.036. At 3 GHz the phase of the pump node is −86.9° at tt. The integrator's gates no longer sit on `out`, and `xan1` and `xap1` are unchanged. The whole model bench was not run on this pump.

The pump bench without mismatch, `signoff sim signoff/vigiq.toml pump --corner slow -j 1` on commit 36017fe (schematic pump, extracted core), picked band 2 and trim 14 with the lock at 0.868 V. It found −0.885 fC a cycle at zero error, a static offset of +4.13 ps and 29.5 uV of ripple, for a spur of −93.72 dBc (row `spur`, limit −42 dBc). At vdd − 0.45 V it found +1.42 fC, −11.11 ps and −75.2 dBc. The pump before this change gave −0.83 fC, +3.85 ps, −93.75 dBc and −76.83 dBc at slow (pump results note). The pump bench was not run at tt or fast, nor with mismatch.

## Start and ramp

Comparing across a resistor raised the matching loop's gain, so with the 100 kohm input resistor the start from `en` low rang with up to five reversals at fast. A 33 kohm input resistor fixed that. Halving the integrator's tails also damped it, but then the loop lagged the bench's ramp of `out`, and at slow the dummy sat 2.53 mV below `out` at code 31 and 1.36 V (pump_dummy's limit is 2 mV), against 1.41 mV in an operating point there. The tails are back at 2.4 uA.

The follower's offset now reaches the dummy, and without mismatch it is largest at the ends of the range, where one output cascode runs out of drain voltage. With one pfet cascode (`xac`) and four nfet cascodes (`xamc`) a side, and the mirror `xam` at 2/1 um, an operating point at code 31 gives 1.20 and −1.04 mV at slow, 0.70 and −0.58 mV at tt and 0.63 and −0.49 mV at fast, at 0.35 V and vdd − 0.35 V.
