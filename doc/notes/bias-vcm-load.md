# vcm under the core's common-mode current

The centre taps carry the difference between the pmos and nmos stack currents, and the push-pull output of the bias block was sized for 0.6 mA of it. An earlier core drew 0.84 mA from `vcm` at the fast corner, so we measured how far `vcm` moves once the core runs.

`qvco_disable.sp` now has an ammeter between the bias block and the centre taps and prints `vcm` with the core off and running. With the pmos header in place the stacks are closer to balance, and at tt the core pushes 0.16 mA into `vcm` at 27 C and 0.39 mA at 125 C. Between the core off and running `vcm` moved by 24 mV or less at every corner and temperature end (scratch copies of the same deck, 220 ns).

| Corner | Temperature | `vcm`, core off | `vcm`, core running |
|---|---|---|---|
| tt, 1.8 V | 27 C | 1.017 V | 1.026 V |
| tt, 1.8 V | -40 C | 1.036 V | 1.026 V |
| tt, 1.8 V | 125 C | 1.002 V | 1.023 V |
| ss, 1.71 V, high R and C | -40 C | 0.983 V | 0.960 V |
| ss, 1.71 V, high R and C | 125 C | 0.941 V | 0.952 V |
| ff, 1.89 V, low R and C | -40 C | 1.091 V | 1.084 V |
| ff, 1.89 V, low R and C | 125 C | 1.066 V | 1.090 V |

The output pair is left as it is, since 24 mV is 2.3 % of `vcm` and the tanks do not depend on it for tuning any more (note on the varactor bias point). The current at the fast corner was not measured with the ammeter.

Note that `vcm` is lowest at ss, 1.71 V and -40 C with the core running (0.960 V), which is the case that leaves the clock buffer and receiver tails short of headroom. The varactor no longer ties `vcm` to the tuning, so a higher `vcm` is now possible as far as the tanks are concerned, but we have not run the stacks with it.
