# div_input: simulated figures

div_input is a cascoded lvt pair with 360 Ω loads on a 1.0 mA tail. The tail (400/1) runs from a local reference like the clock buffer's. The cascode gates sit at vdd, so the capacitance that the receiver shows its tank does not depend on what follows it. One copy sits on each tank. The I copy drives div2_cml and the clock input of rotation_detect, and the Q copy drives the detector's data input.

## Tank load in the oscillator

The `qvco` bench measures the capacitance that each copy shows its tank node, from the fundamentals of the node voltage and of the current through a 0 V ammeter in front of the receiver, with the real next stages in place.

| Corner | Capacitance per node, I copy | I less Q, nominal | I less Q over the samples run |
|---|---|---|---|
| tt | 29.99 fF | −0.092 fF | +0.03 to +0.34 fF (7 samples, l = 0.5 µm tails) |
| slow | 32.32 fF | −0.103 fF | −0.52 to +0.39 fF (20 samples, l = 0.5 µm tails) |
| fast | 28.67 fF | −0.085 fF | +0.13 to +0.30 fF (4 samples, earlier core) |
| slow_cold | 29.41 fF | −0.085 fF | not run |
| fast_hot | 32.76 fF | −0.112 fF | not run |

The nominal figures are from the l = 1 µm tails (`signoff sim signoff/vigiq.toml qvco --corner tt,slow,fast --samples 0 -j 2` and the same with `signoff/crossings.toml` at slow_cold and fast_hot). The largest difference is 0.025 % of the 2.1 pF tank, against the 0.4 % that costs about 2° of I/Q error. The receiver tail drain at the tank crossings is 0.414 V at tt, 0.310 V at slow, 0.513 V at fast, 0.242 V at slow_cold and 0.417 V at fast_hot.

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

These rows are from the l = 0.5 µm tail and were not rerun after the tail went to l = 1 µm. The supply current includes the 40 µA of the local reference. Between the lightest and the heaviest load the input capacitance moves by 0.25 fF at most, about 0.01 % of the tank. The other corners were not run on this bench after the tail change.
