# I/Q error under mismatch: the budget and the clock buffers

The I/Q row missed 2° at slow on the extracted core (2.45°, two of 20 samples over) through seven attempts,
each of which moved one knob and was judged on a fresh set of samples. The kit draws mismatch device by
device, so a netlist with other devices gets other draws, and those comparisons could not show what a change
bought. We now budget the error by source from deterministic runs and size the clock path against that
budget.

## How the budget is made

In this kit a MOS device's mismatch is one threshold shift of sigma A/sqrt(WL), with A = 5.456 mV µm for
nfet_01v8_lvt, 3.356 mV µm for nfet_01v8 and 5.856 mV µm for pfet_01v8. A high-poly resistor draws its body
(2.06 %·µm over sqrt(WL)) and its contact heads (6.3 % over sqrt(W)) apart, and a MIM capacitor draws its
area term (0.47 %·µm over sqrt(WL)). `vigiq/iq_budget.py` reads these constants from the kit's model files
at run time.

The budget (`make iq-budget`, with `BUDGET_CORNER=slow` by default) runs the qvco bench's circuit without
mismatch at the band code and lock voltage that the controller's rules pick, found by the same calibration
as the bench. It then shifts one device at a time and reruns:

- a MOS device by 5 mV, through a source in series with its gate, in a copy of its cell;
- a resistor by 1 %, through a series resistor;
- a capacitor by 1 fF in parallel.

The change of each pair's lag error a unit of shift, times the device's sigma, is its share. Shares of
independent devices add in quadrature. The circuit repeats every quarter turn (ip, qp, in, qn), so a device
probed in the clk90 buffer or on node ip stands for the same device in the other three buffers or at the
other three nodes, with its shifts moved one pair on for each quarter turn. There is one receiver a tank, so
the Q receiver stands for the I one too. Parallel copies (14 varactor cells a group, three load branches)
each draw on their own.

Left out, because their draws reach no pair: the bias block, the varactor ladder and vcm, which all four
quarters share; the gate coupling capacitors and the varactor coupling capacitors, whose own sigma (0.3 fF)
reaches the tank through a series ratio under 0.04; the swap drivers, whose outputs sit at a rail; and the
divider and the detector behind the receivers' cascodes. Bank capacitors whose switch is off are left out
too, since they reach the tank through the switch's small drain capacitance.

## Budget before the change

`make iq-budget` at slow on the clock buffer of 24/0.15 µm input pairs, one 300 Ω load a side and 1.5 mA
tails (a scratch copy of the tree with the earlier `clk_buffer`): band code 6, lock at 0.896 V, 4.0002 GHz,
0.296 V of tank a node. Each group's share is its rms over the four pairs, which the symmetry makes equal.

| Group | Largest sensitivity | Sigma | rms a pair | Share of variance |
|---|---|---|---|---|
| buffer input pairs (active) | 0.148° a mV | 2.88 mV | 0.823° | 70 % |
| core stacks (nmos and pmos, int, mid, ext) | 0.087° a mV (pmos int) | 0.96 to 1.84 mV | 0.407° | 17 % |
| buffer loads | 0.108° an Ω (outp side) | 2.10 Ω | 0.341° | 12 % |
| varactors | 0.0029° a mV a cell | 3.13 mV | 0.065° | 0.4 % |
| bank capacitors switched on | 0.154° a fF | 0.17 fF | 0.049° | 0.2 % |
| buffer tails, tail selects and references | 0.012° a mV | 0.14 to 4.75 mV | 0.045° | 0.2 % |
| receivers | 0.013° a mV (tail) | 0.17 to 4.75 mV | 0.037° | 0.1 % |
| buffer output load capacitors, idle crossed pairs, bank switches | | | 0.012° | 0 % |
| total | | | 0.985° | |

A single pair device's 2.88 mV costs 0.43°, and its load resistor's 0.61 % costs 0.23° on the rising edge.
The resistor's sigma is mostly its contact heads (1.7 of 2.1 Ω). The sensitivity of 0.148° a mV is 1.5 times
what the tank's slope alone would give (0.098° a mV at 0.296 V). We have not separated the cause of the
excess.

## The change

The input pairs go to four times their gate area, longer rather than wider (48/0.3 µm, at the same W/L),
which halves their sigma. Each load becomes three branches of about three times the resistance, which cuts
the heads' share by five and the body's by three. The tails rise from 1.5 to 1.9 mA, with the loads at 0.75
of their value, for a faster output at the same swing. Before settling on that, the candidates were run at
slow (code 6, vctrl 0.84 V, scratch copies of the netlist, nominal run plus the two active pair devices and
the two loads of one buffer; resistances at tt):

| Candidate | Pairs | Loads a side | Tail | Pair sensitivity | Buffers' rms a pair | Frequency | Tank |
|---|---|---|---|---|---|---|---|
| before | 24/0.15 | 300 Ω | 1.5 mA | 0.148° a mV | 0.89° | 3.991 GHz | 0.294 V |
| 1 | 48/0.3 | 300 Ω | 1.5 mA | 0.175° a mV | 0.62° | 3.891 GHz | 0.276 V |
| 2 | 48/0.3 | 3 x 900 Ω | 1.5 mA | 0.187° a mV | 0.54° | 3.891 GHz | 0.276 V |
| 3 (built) | 48/0.3 | 3 x 680 Ω | 1.9 mA | 0.153° a mV | 0.44° | 3.888 GHz | 0.275 V |
| 4 | 96/0.15 | 3 x 680 Ω | 1.9 mA | 0.173° a mV | 0.50° | 3.850 GHz | 0.269 V |
| 5 | 96/0.15 | 3 x 540 Ω | 2.4 mA | 0.150° a mV | 0.44° | 3.849 GHz | 0.268 V |
| 6 | 64/0.3 | 3 x 680 Ω | 1.9 mA | 0.165° a mV | 0.42° | 3.844 GHz | 0.265 V |

Larger pairs load the tank. Candidate 3 costs 2.6 % of frequency at a fixed code, and the tuning bench's
highest band at fast fell from 4.281 to 4.167 GHz against the 4.1 GHz that it must reach, so the tank can
take no more buffer capacitance without re-centring the drawn core. The wider pairs of candidates 4 to 6
cost another 1 % for little more. The tails' extra 0.4 mA a buffer adds about 3 mW at tt.

At fast the lowest bands now carry a period modulation about seven cycles long (period steps of up to 0.5 %,
the same pattern at a 1.5 ps and a 5 ps step, so not a time-grid effect), and code 15 at 0.35 V no longer
settled within the tuning bench's 1.5e-3 between 1 ns windows. Its long rerun now compares 2 ns windows
(`LONG_SETTLE_WINDOW` in `vigiq/tuning.py`), and that point reads 3.593 GHz. The codes that reach 4.0 GHz
at fast are 0 to 4.

The heavier tank also starts the lowest band more slowly at slow and lets `vbgn` settle later after the
enable edge. The loop bench's tuning runs and the start-up bench's reads were mended for that (notes on the
loop's tuning runs and on the start-up reads), and the start-up margin of the lowest bands is open
(`startup_low_band` in signoff/pending).

## Budget after the change

`make iq-budget` at slow on the tree as built: band code 3, lock at 0.832 V, 3.9996 GHz, 0.308 V of tank a
node.

| Group | Sigma | rms a pair | Share of variance |
|---|---|---|---|
| core stacks | 0.96 to 1.84 mV | 0.416° | 47 % |
| buffer input pairs (active) | 1.44 mV | 0.392° | 42 % |
| buffer tails, tail selects and references | 0.12 to 4.75 mV | 0.148° | 6 % |
| buffer loads (three branches) | 2.59 Ω a branch | 0.109° | 3 % |
| varactors | 3.13 mV | 0.061° | 1 % |
| receivers | 0.17 to 4.75 mV | 0.037° | 0.4 % |
| bank capacitors switched on | 0.12 fF | 0.035° | 0.3 % |
| others | | 0.009° | 0 % |
| total | | 0.606° | |

The references' share grew from 0.045 to 0.148°. A buffer's tail current now moves the rising edge of the
buffer on the other side of its tank (the sink of the clk90 buffer moves clk270 by 0.016° a mV, against
0.003° before). We have not traced that path. Larger reference devices would take most of this share
without loading the tank, and they are not built.

## Check against the samples

`signoff sim signoff/vigiq.toml qvco --corner slow --samples 20 -j 4` on the tree as built gave an I/Q
error of 0.14 to 1.83° (the sign-off draws, worst sample 6) and a duty cycle of 49.59 to 50.40 %. Every
sample locked on code 3, within 1.4 MHz of 4.0 GHz.

| Pair | Mean | Standard deviation | rms |
|---|---|---|---|
| clk0 to clk90 | −0.476° | 0.736° | 0.861° |
| clk90 to clk180 | +0.338° | 0.548° | 0.632° |
| clk180 to clk270 | −0.201° | 0.536° | 0.560° |
| clk270 to clk0 | +0.339° | 0.783° | 0.835° |

The spread over the four pairs, 0.66° (the rms of the four standard deviations), lies 9 % above the
budget's 0.61°, inside what 20 samples can tell (about 16 % for one standard deviation). The means stand
further from the unmismatched run's lag errors (−0.11 to +0.10°) than 20 samples would usually leave them
(0.14° for one standard error), and the plan's aim of a mean within 0.2° is not met on these draws.

A second draw of 20 at slow (`signoff sim signoff/vigiq.toml qvco --corner slow --samples 20 --seed 7 -j 2`,
seeds 70001 to 70020) gave 0.25 to 1.39°, every sample on code 3, and a duty cycle of 49.62 to 50.25 %.

| Pair | Mean | Standard deviation | rms |
|---|---|---|---|
| clk0 to clk90 | +0.005° | 0.593° | 0.578° |
| clk90 to clk180 | +0.043° | 0.736° | 0.718° |
| clk180 to clk270 | −0.114° | 0.705° | 0.696° |
| clk270 to clk0 | +0.066° | 0.669° | 0.656° |

Here the means lie within 0.12° of zero and the spread is 0.68°, so the first draw's means were the draw's
own. Over both draws the spread stands about 10 % above the budget.

## tt and fast

`signoff sim signoff/vigiq.toml qvco --corner tt,fast --samples 20 -j 4` gave 0.13 to 1.47° at tt (codes 2
and 3) and 0.21 to 1.28° at fast (codes 1 to 3), with duty cycles of 49.75 to 50.25 % and 49.83 to
50.17 %. The budgets come from `make iq-budget BUDGET_CORNER=tt` and `BUDGET_CORNER=fast`.

| Corner | Code, lock | Tank a node | Budget a pair | Samples' spread | Largest shares of the budget |
|---|---|---|---|---|---|
| tt | 3, 0.974 V | 0.426 V | 0.408° | 0.487° | buffer pairs 36 %, buffer references 33 %, core stacks 24 % |
| slow | 3, 0.832 V | 0.308 V | 0.606° | 0.66° and 0.68° | core stacks 47 %, buffer pairs 42 %, buffer references 6 % |
| fast | 2, 0.878 V | 0.537 V | 0.392° | 0.483° | buffer references 65 %, buffer pairs 19 %, core stacks 13 % |

| Corner | Pair | Mean | Standard deviation | rms |
|---|---|---|---|---|
| tt | clk0 to clk90 | −0.391° | 0.547° | 0.661° |
| tt | clk90 to clk180 | +0.227° | 0.403° | 0.454° |
| tt | clk180 to clk270 | −0.056° | 0.328° | 0.325° |
| tt | clk270 to clk0 | +0.220° | 0.617° | 0.640° |
| fast | clk0 to clk90 | −0.177° | 0.408° | 0.435° |
| fast | clk90 to clk180 | −0.016° | 0.453° | 0.442° |
| fast | clk180 to clk270 | +0.240° | 0.448° | 0.498° |
| fast | clk270 to clk0 | −0.044° | 0.601° | 0.588° |

The sign-off draws are the same standard normal numbers at every corner, scaled by the corner's sigmas, so
the tt means repeat the pattern of the first draw at slow. The samples' spread runs 10 to 23 % above the
budget at every corner. The budget is linear and leaves out the blocks behind the receivers, and we have not
found where the rest comes from.

At tt and fast the tail references of the buffers carry a third and two thirds of the budget. Each buffer's
reference chain copies vbn in a 1/0.5 µm sink (4.75 mV sigma) and mirrors it through 4/1 µm pfets, so its
tail current, and with it the edge of the buffer across the tank, carries that mismatch. Four times the
reference current in four times the area, at the same density, would halve that share and load no tank,
for about 0.9 mW. It is not built yet, so its effect is an estimate: 0.41 to 0.35° at tt and 0.61 to 0.59°
at slow.

## The kit's geometry factor and the re-centred tank

The kit's continuous models scale an nfet_01v8's threshold draw by a geometry factor,
(0.064/L + 0.992)(0.245/W + 0.965)(0.056/(WL) + 0.999) with W and L in µm, which is 1.215 for a 3/0.5 µm device
and 1.506 for the 1/0.5 µm unit devices of the bias mirrors. The budget took every sigma as the plain
A/sqrt(WL). It now applies the factor to nfet_01v8 devices (`vth_sigma`, shared with the pump budget).
nfet_01v8_lvt and pfet_01v8 carry factors of their own in the same models, but those scale only the corner
shift, and the mismatch draw is added after them, so the stacks', the buffer pairs' and the varactors' sigmas
do not change.

With the factor the largest share at tt and fast is the clock buffer's reference sink, a single vbn unit
device whose draw moves the tail current of one buffer alone. It now takes four unit devices, and its pfet
diode four ibias devices, so that the copy into the tail reference stays at 20 µA while the sink's sigma
halves. That costs 60 µA a buffer. `make iq-budget` at each corner on the re-centred tank (1.02 nH, band
code 5 at every corner) gives, in degrees rms a pair:

| Group | tt | slow | fast |
|---|---|---|---|
| buffer input pairs | 0.258 | 0.441 | 0.177 |
| buffer references and tail | 0.171 | 0.078 | 0.280 |
| buffer loads | 0.080 | 0.114 | 0.057 |
| receivers | 0.061 | 0.045 | 0.049 |
| nmos stacks | 0.146 | 0.312 | 0.089 |
| pmos stacks | 0.157 | 0.218 | 0.058 |
| varactors, bank, output capacitors | 0.055 | 0.061 | 0.034 |
| total | 0.394 | 0.604 | 0.358 |
| total with one unit device in the sink | 0.465 | 0.616 | 0.528 |

The tank is 0.401, 0.269 and 0.517 V a node at tt, slow and fast. The budgets were run with `signoff sim` on
commits 99ff0e0 (four-unit sink) and fd0c538 (one unit device), and the row `iq_error` at slow with 20
samples gave 1.52° worst on commit fd0c538, with a spread a pair of 0.65 to 0.73° rms.

The qvco bench's 20 samples a corner in the CI-like run of commit 81d530e, read by `make iq-stats` from its run
folders, give in degrees a pair:

| Corner | budget, rms | samples' rms, four pairs | samples' mean, four pairs | worst I/Q error |
|---|---|---|---|---|
| tt | 0.394 | 0.380 to 0.403 | −0.168 to +0.237 | 1.005 |
| slow | 0.604 | 0.494 to 0.617 | −0.255 to +0.256 | 1.47 |
| fast | 0.358 | 0.340 to 0.484 | −0.151 to +0.077 | 0.95 |

The budget now meets the samples at tt and slow; at fast one pair (clk90 to clk180) runs 35 % above it. The
means exceed the plan's 0.2° at tt and slow by up to 0.06°, which 20 samples do not resolve (the standard error
of a mean is about 0.1°). The stretch row (1°) is missed at tt by 0.005° and at slow, and met at fast.

The plan's 0.5° a pair is met at tt and fast and missed at slow, where the buffer input pairs (53 % of the
variance) and the nmos stacks' ext devices (0.28°) set it. Both want area that loads the tank, and the
stacks need the core redrawn, so slow stays open (`iq_pair_budget`).

## What is left

The budget does not reach the plan's 0.5° a pair at slow. There the drawn core alone gives 0.38°, set by the
stack devices' thresholds (nmos ext and pmos ext and int most), and the buffers give 0.46°, of which the input
pairs are 0.44°. The remaining levers, none of them tried here:

- Larger buffer references beyond the sink. At fast the mirror's pfet output (0.14°) is next.
- More tank amplitude at slow. Every share scales with the tank's slope, and slow has 0.31 V a node against
  0.43 V at tt. Attempt 5 below showed that more stack gate bias raises it, but the same bias at fast
  drives the tank to the rails, so the overdrive would have to rise with temperature (slow is hot and fast
  is cold).
- A polarity select on the output side of a single input pair, through cascodes, so that each buffer puts
  one pair's gates on the tank instead of two, with no Miller term. The freed capacitance would buy pairs of
  twice the area. That changes the buffer's architecture and needs a review first.
- Longer stack devices in the core, which means redrawing it.

The stretch row (1°) lies far off: the budget puts the worst of 80 pair errors near three standard
deviations, about 1.8° at slow.

## Earlier attempts

These runs were made before the budget, each judged on its own samples.

| Attempt | Change | Run | Result |
|---|---|---|---|
| 1 | 48 µm pairs | block bench, 40 samples | delay spread 0.31 to 0.33 ps against 0.35 to 0.38 ps |
| 2 | two 600 Ω loads in parallel | block bench, 40 samples | 0.23 to 0.30 ps |
| 3 | 64 µm pairs | qvco at slow, 12 of 20 samples | 0.24 to 2.50°, no better, 1.8 % lower frequency |
| 4 | local references at four times the current, l = 1 µm tails | scratch qvco decks at slow, samples 1 and 2 | 1.92° and 1.49° against 1.86° and 1.31° |
| 5 | nmos stack gate resistor at 36 µm (about 0.08 V more overdrive) | qvco at slow, 20 samples | 0.347 V of tank, rms 1.17°, worst 2.21° |
| 5b | the same resistor at 46 µm | qvco at slow, 20 samples; fast, 2 samples | no more tank at slow (2.27°); at fast the tank ran from 0.09 to 1.71 V and the four outputs ran at different frequencies |
| 6 | pairs 48 µm, loads two 600 Ω in parallel | qvco at slow, 20 samples | rms 1.34° unchanged, worst 2.00° on other draws |
| 7 | pairs 48/0.3 µm, three load branches, 1.9 mA tails, from the budget | budget and qvco at slow, 20 samples | 0.61° a pair budgeted, 0.66° in the samples, worst 1.83° |

The block bench of attempts 1 and 2 drove one buffer from an ideal sine, and the comparisons of attempts 3
to 6 mixed a design change with new draws, which is why they could not rank the sources. Attempt 6's pairs
were twice as wide, not longer, and its rms over 20 samples came out unchanged where the budget now expects
about a quarter less; with new draws and at a fixed code that difference was within reach of chance.
