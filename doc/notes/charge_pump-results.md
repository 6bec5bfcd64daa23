# Charge pump results

All figures are from schematic simulation in ngspice. The bias block is stood in for by a bench 20 uA into the unit diode pfet (l=1, w=4). Typical is tt, 1.8 V, 27 C. Slow is ss, 1.71 V, 125 C. Fast is ff, 1.89 V, -40 C. The slow and fast runs use copies of the committed decks with the corner, supply and `.temp` changed.

## Currents and mismatch against vout

From `benches/blocks/charge_pump_dc.spice`, a DC sweep of out from 0.3 to 1.6 V in 50 mV steps with the switches held. Mismatch is (Iup - Idn) over their mean. The top of the window is vdd - 0.35 V, which is 1.45 V at typical, 1.36 V at slow and 1.54 V at fast. At slow, 1.45 V lies outside the window and is listed for reference.

| Corner | Trim | Iup / Idn at 0.35 V | at 0.9 V | at 1.45 V | Mismatch 0.35 / 0.9 / 1.45 V | Worst mismatch in the window |
|---|---|---|---|---|---|---|
| typical | 0 | 51.2 / 51.0 uA | 51.2 / 51.3 uA | 50.6 / 51.3 uA | +0.3 / -0.2 / -1.3 % | -1.3 % |
| typical | 8 | 102.3 / 101.9 uA | 102.3 / 102.5 uA | 100.8 / 102.5 uA | +0.4 / -0.2 / -1.7 % | -1.7 % |
| typical | 15 | 147.1 / 146.3 uA | 147.0 / 147.3 uA | 144.1 / 147.4 uA | +0.5 / -0.2 / -2.2 % | -2.2 % |
| slow | 0 | 52.0 / 51.3 uA | 52.0 / 52.0 uA | 49.6 / 52.1 uA | +1.4 / -0.1 / -4.9 % | -2.1 % at 1.36 V |
| slow | 8 | 104.0 / 102.0 uA | 103.9 / 104.0 uA | 97.1 / 104.1 uA | +2.0 / -0.1 / -6.9 % | -2.9 % at 1.36 V |
| slow | 15 | 149.4 / 145.5 uA | 149.3 / 149.5 uA | 135.7 / 149.5 uA | +2.6 / -0.1 / -9.7 % | -3.8 % at 1.36 V |
| fast | 0 | 50.8 / 50.7 uA | 50.8 / 51.0 uA | 50.7 / 51.0 uA | +0.2 / -0.3 / -0.6 % | -1.0 % at 1.54 V |
| fast | 8 | 101.6 / 101.4 uA | 101.6 / 101.9 uA | 101.3 / 102.0 uA | +0.2 / -0.3 / -0.6 % | -1.2 % at 1.54 V |
| fast | 15 | not finished in this round | | | | |

The up current falls first at the top of the window, where the source cascode leaves saturation. Inside the window the mismatch stays within 5 % at every corner run.

## Dummy node tracking

The same deck holds a third pump with both currents in the dummy branch. The dummy node minus out:

| Corner | Trim | 0.35 V | 0.9 V | 1.45 V |
|---|---|---|---|---|
| typical | 8 | +4.5 mV | -1.6 mV | -12 mV |
| slow | 8 | +18 mV | -0.9 mV | -43 mV (outside the window) |
| fast | 8 | +2.8 mV | -2.0 mV | -4.5 mV |

## Charge per cycle, supply and disabled leakage

From `benches/blocks/charge_pump_tran.spice`: the PFD with ref and fb aligned drives the pump at trim 8, out held at 0.9 V, averaged over one reference cycle after 32 ns.

| Figure | typical | slow |
|---|---|---|
| Net charge per cycle into out | +4.3 fC | +6.2 fC |
| Pump supply, enabled | 170 uA | 175 uA |
| Pump supply, en low | 67 uA | 71 uA |
| Current into out, en low (cycle average) | 8.7 nA | 4.0 nA |
| Dummy node swing over the cycle | 0.891 to 0.897 V | 0.890 to 0.896 V |

The net charge is the same in two consecutive cycles. It is up charge, and at 100 uA it is worth a static phase offset of 43 ps at typical and 62 ps at slow. The currents match at 0.9 V within 0.3 %, so the charge comes from the switches: the 8 um PMOS and 3 um NMOS steering pairs inject unequal charge, and the true and complement driver outputs are not aligned. The fast corner of this deck was not finished in this round. With en low the bias branches and the replica amplifier stay on, which is the 67 to 71 uA.

The supply current of the pump alone from the DC deck (idle, both currents in the dummy, out at 0.9 V) is 119, 170 and 215 uA at trim 0, 8 and 15 at typical, and 123, 175 and 221 uA at slow, within the 0.4 mA budget.
