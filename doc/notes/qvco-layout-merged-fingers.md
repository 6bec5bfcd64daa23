# Merged fingers of the extracted core

Magic writes each finger of a generated transistor as a device of its own, so the first extraction of the
core held 533 MOSFETs against 163 instances in the schematic. With that netlist one 8 ns run of the tuning
bench took about 25 s at tt, against about 6 s with the schematic, and the whole sign-off run would have
taken well over two hours. `layout/merge_fingers.py` therefore writes the fingers that share all four nets,
the model, the length and the finger width back as one device, with the summed width, `nf` and the junction
areas summed on each net. The parasitic capacitors are copied unchanged, and signoff checks the netlist
against the schematic and against its own extraction (`extracted` in both configurations).

## The varactors must stay apart

Our first merge also joined the varactor fingers, ten 10 um fingers into one 100 um device a group. At tt the
tuning of the extracted core fell from 135 to 102 MHz/V at code 0 (3.68 to 3.83 GHz over the window), and
the tank amplitude from 0.88 to 0.84 V. We found the cause by swapping device classes between the
schematic and the merged extraction in a scratch copy of the tuning deck (codes 0, 8 and 15, vctrl 0.36,
0.91 and 1.45 V), all with the extracted parasitic capacitors:

| Devices | Kvco at codes 0, 8, 15 |
|---|---|
| schematic | 135, 111, 94 MHz/V |
| schematic, stacks from the merged extraction | 135, 111, 94 MHz/V |
| schematic, switches and enables from the merged extraction | 135, 111, 94 MHz/V |
| schematic, varactors from the merged extraction | 102, 80, 63 MHz/V |
| schematic with ten 10 um varactor fingers as ten devices | 135, 111, 94 MHz/V |

The kit's pfet model shifts the threshold with each instance's total width and gives each instance its own
body network, so one wide device is not ten narrow ones. The stacks are single devices with `nf` in the
schematic too, so merging them changes nothing. The script now leaves every device whose source and drain
are one net (a MOS varactor) finger by finger, which gives 149 transistors for the core as it then was, and
181 with the re-centred tank.

## Tap rings counted as a varactor junction

Magic lists each varactor finger's own diffusion as its drain and puts the rest of the net's diffusion on one
finger's source. On `vss` that rest holds every tap ring of the core: one lower-group finger came out with
535 um2 and 5.48 mm of source junction, which the model places between `vss` and the varactor's well, `vctrl`.
On the model bench at tt (extracted core, re-centred tank) it put 3.75 pF on vctrl, of which 1.02 pF fixed,
and the phase margin fell to 54.2 degrees. The tap rings sit in the substrate, not in that well, so the script
now gives each varactor finger its own drain share for its source as well. The same bench then read 2.92 pF
(0.30 pF fixed) and 58.3 degrees, with the bandwidth at 3.10 MHz and the jitter estimate at 1.11 ps.
