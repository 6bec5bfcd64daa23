# div_input: simulated figures

div_input is a cascoded lvt pair with 360 Ω loads on a 1.0 mA tail. The tail runs from a local 5 µA/µm reference like the clock buffer's. The cascode gates sit at vdd, so the capacitance that the receiver shows its tank does not depend on what follows it. One copy sits on each tank. The I copy drives div2_cml and the clock input of rotation_detect, and the Q copy drives the detector's data input.

## Tank load in the oscillator

The `qvco` bench measures the capacitance that each copy shows its tank node, from the fundamentals of the node voltage and of the current through a 0 V ammeter in front of the receiver, with the real next stages in place.

| Corner | Capacitance per node, I copy | I less Q, nominal | I less Q over the samples run |
|---|---|---|---|
| tt | 29.96 fF | −0.086 fF | +0.03 to +0.34 fF (7 samples) |
| slow | 32.05 fF | −0.092 fF | −0.52 to +0.39 fF (20 samples) |
| fast | 28.72 fF | −0.080 fF | +0.13 to +0.30 fF (4 samples, earlier core) |
| slow_cold | 29.31 fF | −0.071 fF | not run |
| fast_hot | 32.60 fF | −0.105 fF | not run |

The largest difference is 0.025 % of the 2.1 pF tank, against the 0.4 % that costs about 2° of I/Q error. The receiver tail drain at the tank crossings is 0.363 V at tt, 0.273 V at slow, 0.453 V at fast, 0.199 V at slow_cold and 0.400 V at fast_hot.

## Block bench

`benches/blocks/div_input_tran.spice` holds an I copy driving div2_cml (with div2_tspc after it) and the detector's clock input, a Q copy driving the detector's data input, and a third copy with wire only. Each is fed from a sine at 1.0 V common mode and 0.5 V peak through 100 Ω a side, with Q lagging I by 90°, at tt, 1.8 V and 27 °C.

| Case | Supply, I copy | Swing per side | Duty | Delay | Tail drain, average | Input capacitance, I / Q / wire only |
|---|---|---|---|---|---|---|
| 4.0 GHz, detector enabled | 1.05 mA | 0.50 V | 50.00 % | 28.1 ps | 0.478 V | 29.79 / 29.72 / 29.91 fF |
| 3.5 GHz | 1.05 mA | 0.51 V | 50.00 % | 28.3 ps | 0.477 V | 29.78 / 29.72 / 29.89 fF |
| 4.7 GHz | 1.06 mA | 0.49 V | 50.00 % | 27.7 ps | 0.479 V | 29.77 / 29.70 / 29.92 fF |
| 4.0 GHz, detector disabled | 1.05 mA | 0.51 V | 50.00 % | 27.8 ps | 0.478 V | 29.79 / 29.72 / 29.91 fF |
| 0.9 V common mode, 0.3 V peak | 1.00 mA | 0.43 V | 49.99 % | 28.0 ps | 0.288 V | 33.10 / 33.10 / 33.22 fF |
| 1.1 V common mode, 0.7 V peak | 1.09 mA | 0.48 V | 50.00 % | 28.9 ps | 0.629 V | 29.04 / 28.95 / 29.18 fF |

The supply current includes the 40 µA of the local reference. Between the lightest and the heaviest load the input capacitance moves by 0.25 fF at most, about 0.01 % of the tank. The other corners were not run on this bench after the tail change.
