# divider: simulated figures

All figures are from schematic transients (trap, 2 ps maximum step) with the bench stand-in for the bias block (20 uA into the unit diode) and a 10 fF load on `fb`. The clock is a bench sine, 0.4 V peak-to-peak per side at vdd - 0.2 V, through 100 ohm per side, and `rst` falls at 3 ns. A period counts as right when it is within 0.25 input cycles of 32. The tt rows come from the committed decks as they stand. The ss and ff rows come from copies of the committed decks with `.temp 125` or `.temp -40` added, since the committed decks leave the temperature to the sign-off tool.

## Count, latency and current (`divider_count_tt.spice`, `_ss`, `_ff`)

| Corner | Input | fb periods in input cycles | Wrong periods | Release to first fb edge | Input edge to fb edge | div2_cml | div2_tspc | div8 |
|---|---|---|---|---|---|---|---|---|
| tt, 1.8 V, 27 C | 4.7 GHz | 32.011, 31.998, 31.999, 31.999 | 0 | 14.1 cycles | 0.60 ns | 2.14 mA | 0.082 mA | 0.063 mA |
| tt, 1.8 V, 27 C | 3.5 GHz | 32.009, 31.998, 31.999, 32.000 | 0 | 11.0 cycles | 0.60 ns | 2.11 mA | 0.062 mA | 0.047 mA |
| ss, 1.71 V, 125 C | 4.7 GHz | 31.966, 31.995, 31.997, 31.998 | 0 | 15.1 cycles | 0.80 ns | 2.04 mA | 0.080 mA | 0.063 mA |
| ss, 1.71 V, 125 C | 3.5 GHz | 32.002, 31.996, 31.998, 31.999 | 0 | 11.6 cycles | 0.77 ns | 2.00 mA | 0.060 mA | 0.047 mA |
| ff, 1.89 V, −40 C | 4.7 GHz | 32.018, 31.999, 31.999, 31.999 | 0 | 13.5 cycles | 0.48 ns | 2.47 mA | 0.085 mA | 0.065 mA |
| ff, 1.89 V, −40 C | 3.5 GHz | 32.015, 31.998, 31.999, 32.000 | 0 | 10.6 cycles | 0.48 ns | 2.43 mA | 0.063 mA | 0.048 mA |

The latency runs from the falling crossing of ckp − ckn that opens the CML slave to the `fb` rising edge it launches, traced back stage by stage. The first period after reset is a few hundredths of a cycle off 32 while the AC-coupled nodes settle. Stage currents are averaged over four whole fb periods and include the CML stage's followers, replica bias and converter.

## Input range (`divider_range_ss.spice`, `divider_range_ff.spice`)

| Corner | Input | Wrong periods of three |
|---|---|---|
| ss, 1.71 V, 125 C | 3.4 GHz | 0 |
| ss, 1.71 V, 125 C | 5.0 GHz | 0 |
| ss, 1.71 V, 125 C | 5.5 GHz | 0 |
| ss, 1.71 V, 125 C | 5.75 GHz | 0 |
| ss, 1.71 V, 125 C | 6.0 GHz | 1 (the first period after reset, 35.9 cycles, then 32) |
| ff, 1.89 V, −40 C | 3.4 GHz | 0 |
| ff, 1.89 V, −40 C | 3.0 GHz | 0 |

The highest input at ss where every period was right is 5.75 GHz, 22% above the top of the tuning range. At 6.0 GHz the steady periods are still right, so the div8 ripple path fits in one 0.67 ns clock period at ss, against the 0.85 ns it has at 4.7 GHz. The committed ss deck lists all five points. We ran it as two copies, the first without 5.75 GHz, the second with only 5.75 and 6.0 GHz and a longer stop time.

## Wiring level and receiver

| Deck | Input | Wrong periods of three | Divider current |
|---|---|---|---|
| `divider_wiring_tt.spice` (the `divider` subcircuit) | 4.7 GHz | 0 | 2.28 mA |
| `divider_wiring_tt.spice` | 3.5 GHz | 0 | 2.21 mA |
| `divider_receiver_tt.spice` (div_input ahead, tank-like drive at 1.0 V, 0.3 V peak per node) | 4.7 GHz | 0 | 2.29 mA |

## Reset release (`divider_release_tt.spice`, `_ss`, `_ff`, 4.0 GHz)

`rst` was released at eight points half an input cycle apart, from 3.0 to 3.875 ns. The ss and ff decks were run as copies with `.temp 125` and `.temp -40`.

| Corner | div2_tspc leaves reset after `rst` | First fb edge after `rst` | fb edge within the input cycle |
|---|---|---|---|
| tt, 1.8 V, 27 C | 1.31 ns | 11.8 or 13.3 input cycles | 0.896, all eight runs |
| ss, 1.71 V, 125 C | 1.30 ns | 12.0 or 12.5 input cycles | 0.565 to 0.567 |
| ff, 1.89 V, −40 C | 1.28 ns | 12.3 or 12.8 input cycles | 0.395 to 0.399 |

In every run the first edge alternated between the two values as the release point moved by half a cycle, and it sat at the same point of the input cycle. So `fb` always starts on the same phase of the input clock, and where `rst` falls within the input cycle moves the first edge by up to 1.5 cycles. The first fb period was right in all 24 runs. The reset note explains the order of release.

## Clock input capacitance (`div2_cml_input_cap.spice`, tt)

Small-signal, differential drive at the CML common mode, `rst` low.

| Input | div2_cml, per side | nfet_01v8 pair, 4 um each side, 0.5 mA tail |
|---|---|---|
| 3.5 GHz | 4.3 fF | 6.4 fF |
| 4.1 GHz | 4.4 fF | 6.4 fF |
| 4.7 GHz | 4.6 fF | 6.4 fF |

The 8 um followers load the receiver less than a 4 um pair because their gate-source charge is bootstrapped. The dummy on the Q tank should copy 4.4 fF, not the 4 um pair.

## Not run

Mismatch, jitter, the duty cycle of the divider outputs, and the current drawn while in reset at corners other than tt (1.6 mA there, from a scratch operating point) were not simulated. div2_tspc and div8 were only simulated inside the chain.
