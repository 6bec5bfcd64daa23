# clk_buffer: load resistors came out 40 % high

The first load was a res_high_po_2p85 sized from a sheet resistance alone. In `benches/blocks/clk_buffer_tran.spice` at tt the output common mode came out at vdd − 0.36 V instead of about vdd − 0.2 V, with 0.57 V peak-to-peak per side.

A short, wide high_po resistor is dominated by its contact ends. A DC sweep of the kit model gave about 143 Ω of end resistance plus 114 Ω per µm of length at 2.85 µm width, so the 2.85 µm by 3.3 µm load was about 520 Ω rather than 330 Ω.

We moved to res_high_po_5p73, whose ends add only about 71 Ω, with l = 4.05 µm for 300 Ω. The same deck now gives a common mode of vdd − 0.22 V and 0.50 V peak-to-peak per side at 4.0 GHz. div_input uses the same resistor type with l = 5.1 µm for 360 Ω.
