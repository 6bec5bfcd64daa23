# Varactor C-V turns back up with source and drain on vctrl

With source, drain and well all on vctrl, the pfet varactor's capacitance has its minimum near a gate-to-well voltage of -0.4 V and rises again below that, because the source and drain supply holes for an inversion layer. The tank swings each gate by about 0.4 V around 1.0 V, so at the top of the vctrl window the swing reaches into inversion and the averaged capacitance stops falling. In an early run at code 0 the frequency moved only 22 MHz between vctrl = 0.9 V and 1.45 V.

We tie source and drain to vss instead. The gate never goes 0.7 V below them, so no inversion layer forms and the curve stays monotonic over the whole swing (7 fF to 30 fF for a 10 um cell between -1.1 V and +1.3 V of gate-to-well voltage). The junctions of source and drain then sit between vctrl and vss and add to the vctrl load, which `qvco_tb.sp` includes in its measured vctrl capacitance. `qvco_varactor.sp` prints both hookups.
