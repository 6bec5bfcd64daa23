# div_input: what the cascode buys

We compared the cascoded receiver with a scratch copy that had the cascodes removed, driven by a shortened copy of `benches/blocks/div_input_tran.spice` at tt and 4.0 GHz. Without cascodes the input capacitance per node moved by 0.10 fF between the wire-only load and the full load (div2_cml clock pair plus rotation_detect). With them it moves by 0.02 to 0.03 fF.

Both are far below the 8 fF (0.4 % of 2.1 pF) that costs about 2 degrees of I/Q error, because the input pair switches fully and the gate-drain overlap of a 16 µm device is small. We kept the cascode anyway, since it also makes the tank load independent of whatever the divider designer finally puts on the clock input. It costs about 8 ps of delay, which no figure depends on.
