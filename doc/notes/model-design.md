# Model: the loop and its noise

The model in `model/` is the phase-domain loop of vigiq. The `model` bench (`python3 -m model`) measures the blocks at the corner through the signoff header and netlist, applies the controller's band and trim rules (`model/rules.py`) to those measurements, and prints the loop's bandwidth, phase margin and jitter. Every figure is a model figure built from schematic runs. The jitter is an estimate from simulated sensitivities and device noise, because ngspice has no periodic noise analysis and its devices are silent in transient.

## Loop

`model/loop.py` holds the loop. The pump current Icp flows into R1 and C1 in parallel with C2 (the pump node), then through R3 to vctrl, whose capacitance is C3 plus the measured vctrl load of the oscillator. The VCO is Kvco/s and the divider 1/N. The PFD samples once a reference period, which the frequency-domain model carries as a delay of half a period (4 ns). The closed-loop bandwidth is the -3 dB point of G/(1 + G), and the phase margin is read at the unity crossover with the delay included.

The varactors' gates are coupled to the tank through MIM and biased through poly resistors from the ladder taps. Seen from vctrl, a varactor therefore sits in series with its gate node, which the coupling capacitor holds at high frequency and the bias resistor holds at low frequency. The loop model carries this as one gate network (the varactor, the coupling capacitance and the bias resistance), so the voltage that tunes the oscillator is vctrl less the gate's own movement. That gives a pole and a zero a little above it, near the crossover.

`step_response` runs the sampled loop itself: at each reference edge the pump delivers Icp times that edge's error as a charge into the pump node, and between edges the filter and the VCO run freely. It gives the PFD's phase error (fb edge minus ref edge) after the reference edges move by a step, for comparison with the transistor loop.

## Block measurements

| Figure | How |
|---|---|
| Band code | band search by the controller's rule, each code an 8 ns run of the QVCO with its loads at the middle tap (16 ns when the last two nanoseconds differ by more than 0.15 %) |
| Kvco, calibration | frequency difference between the two taps that bracket the lock point, as 16384-cycle counts |
| Kvco, lock point | two runs 50 mV either side of the lock point, each from its own operating point |
| Trim | the rule's code for the counted difference |
| vctrl load and varactor network | AC from 100 kHz to 100 MHz on vctrl at the lock point, reading the admittance and every varactor gate, fitted as described below |
| Share of Kvco of each varactor group | one run with the group's ladder tap raised by 0.1 V, against the lock point's frequency |
| Pump current | DC sweep of the pump output over 0.35 V to vdd - 0.35 V in 22 steps with UP on, at the chosen trim. DN is matched to UP by the pump's own loop, which a DC run with DN alone drives to its rail. |
| Pump on-time | PFD driving the pump with ref and fb edges together |
| R1, C1, C2, R3, C3 | fit to an AC run of the filter with the pump and the monitor on its nodes |

The QVCO runs hold the bias block, the core with both coils, four clock buffers into 100 fF a side and both `div_input` copies, with vctrl driven through 10 Ω. Both tanks are kicked near their final swing at the start, so that a run settles in a few nanoseconds. The receivers' outputs carry about 10 fF a side for the divider and the rotation detector, as in the tuning bench, since their load moves the tank by under 0.03 fF (the `div_input` figures note). Frequency runs use a 5 ps step and the kick runs 1.25 ps.

The two varactor groups of a node hang on different ladder taps, and the taps' own resistance adds to the 19 kΩ gate resistors, so the two groups have different gate networks. We read each group's transfer from vctrl to the voltage across it (vctrl less the mean of its four gates) in the AC run and weight the two by the group's share of Kvco. The share comes from a settled run with that group's tap raised, so it is the large-signal share with the tank swinging. One gate network is then fitted to the admittance and the weighted transfer together. It misses the AC run by about 1 % because one R and one C stand for two networks, and the bench fails above 2 %. The bench prints the fitted pole and zero and, for comparison, the bandwidth and margin with the 1 MHz capacitance and no gate network.

The runs after the band search are independent once the lock point is known, so the bench runs them three at a time, each ngspice on one thread. Results are collected in a fixed order, so no figure depends on which run ends first, and the first failure in that order stops the bench with the run's name.

## Oscillator noise

The ISF comes from 20 charge kicks of 10 fC on `ip` and then 20 on `qp`, spread over one cycle and 1 ns apart, in one transient, against an unkicked run from the same start. Each kick's phase shift is read as the mean advance of both tanks once the amplitude has relaxed, because a kick on one tank also starts a slow relative mode between the tanks. This coupling is what a single-tank analysis misses. The shift per charge is the noise's projection onto the first Floquet eigenvector, the vector tangent to the orbit, which section 3 of "Phase and Quadrature Pulsed Bias LC-CMOS VCO" names as the main contributor close to the carrier. Here it is measured on the transistor QVCO with its loads rather than computed on a reduced model. The sensitivity of `in` and `qn` is that of `ip` and `qp` half a cycle later.

The device noise comes from `.noise` of the core at 32 points of the unkicked run's last cycle before the kicks. At each point the four tank nodes, the eight gate nets and the footer rail are forced to their transient values, and the noise current into each tank node is read through the forcing source. This gives a white level (at 4 GHz) and a flicker coefficient (from 10 kHz) for every node and bias point. The white noise enters the phase through the mean of h^2 S over the cycle, and the flicker noise through the square of the mean of h sqrt(K), following Hajimiri and Lee. The coils' loss is added as the stationary noise of Q ω L across each tank. The nodes count as uncorrelated.

## Other sources

| Source | How it reaches the output |
|---|---|
| Pump | `.noise` of the pump's output current with UP and DN both on at the lock point. The white part is scaled by the on-time's duty and the slow part by its square, then the closed loop carries it with a gain of 2 pi N / Icp. |
| R1, R3 | 4 k T R through the filter to vctrl, then Kvco / f, high-passed by 1 / (1 + G) |
| vcm, vbgn, vbgp | `.noise` of vcm and of one gate net of each type (behind its resistor and coupling capacitor), times the frequency sensitivity from a run with 50 mV added in series, high-passed by 1 / (1 + G) |
| PFD receivers, divider output | two inverting stages each: the current noise into each stage's output at mid-supply, collected over the edge's full-swing time and divided by the stage's drive current, once a reference cycle, low-passed by the closed loop |

The reference is taken as ideal. The bench prints the in-band gain from the reference to the output (20 log N) and the flat reference floor that would use up what is left of the 1.5 ps.

The flip-flops of the PFD and the divider's own flip-flops are not in the edge estimate, and the bias sensitivities move all gates of one type together, which slightly overstates the independent resistor noise.

## Plot

`python3 -m model.plot RUN/phase_noise.csv build/plots/phase_noise.png` draws L(f) of each source at the output, the total and the free-running QVCO from a bench run's table.
