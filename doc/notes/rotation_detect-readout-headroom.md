# rotation_detect: readout amplifier had no headroom

The first readout was a five-transistor amplifier, an NMOS pair on the slave outputs under a PMOS mirror. In `benches/blocks/rotation_detect_tran.spice` at tt the slave latch resolved correctly (about ±0.4 V between `sp` and `sn`), but `q_leads` stayed low with Q leading by 90 and by 60 degrees.

The slave outputs sit at vdd − 0.2 V, so the pair's sources were near 1.1 V while the diode-connected pfet_01v8 held its drain near 1.0 V. The input devices had no drain-source voltage left and the amplifier could not pull its output up.

We added two nfet_01v8 source followers (20 µA each, mirrored from `vbn`) that drop the slave outputs by about 0.9 V before the amplifier. The same deck then gives `q_leads` at vdd for Q leading and at vss for Q lagging, at 90 and 60 degrees.
