# Drawn QVCO core

`layout/qvco_core.tcl` draws the core in Magic from the kit's device generators and writes
`build/layout/qvco_core.gds`. The cell is 306.0 x 362.1 um (110,789 um2), without the coils.

## Floorplan

The I half is drawn once, as the cell `qvco_half`, and the Q half is the same cell flipped left to right.
Inside the half, `ip` sits above the horizontal axis and `in` below it, drawn by one procedure with the
vertical coordinate mirrored. Each tank node therefore gets the same wiring as the other three, and its coil
port sits on the cell's outer edge (`ip`, `in` on the left, `qp`, `qn` on the right), where the coil's pi
model attaches.

From the axis outwards, a quarter holds:

- the stack column next to the middle column: the NMOS row (int, mid, ext and a footer quarter) and the PMOS
  row (int, mid, ext and a header quarter), with their gate lines in a channel below and above the rows;
- beside it, the bias resistors and the bank, whose switches sit astride the axis between the `ip` and `in`
  bank capacitors;
- the gate coupling capacitors, two arrays of four 30 um units;
- the varactor groups with their coupling capacitors, and the varactor bias lines along the cell's top or
  bottom edge.

The tank runs on metal5 from the coil port over the coupling arrays to the int devices, the bank and the
varactor capacitors. The service lines (band bits, supplies, bias) run on metal4 along the axis and along
the top and bottom edges, and a column of metal3 risers at each side joins the top and bottom lines. The
varactor ladder, the enable inverter and the `vb_sd` capacitors sit above the top lines, and the rail
capacitors below the bottom lines.

The middle column carries the eight gate buses on metal3. Each half reaches its own copy of every bus, and
a link joins the two copies, so no line from one half crosses a line from the other. The copies are ordered
`ip qp in qn` on the left and `qp qn ip in` on the right, with a vss track beside each group, so that every
pair of gate nets lies side by side exactly once and every net lies once next to vss. The crossing of the
stack gates is the only wiring that is not the mirror of its partner, because the stacks form the AND in one
rotation sense, and this order makes each coupling repeat for every quarter turn of the four phases.

## Extraction

Capacitance only, by `signoff extract` (Magic), then `layout/merge_fingers.py`, which writes each
transistor's fingers back as one device (note on the merged fingers). From the extraction of the final
drawing:

| Net | Extracted capacitance |
|---|---|
| `ip`, `in`, `qp`, `qn` | 1005.17 fF each |
| `gn_ip`, `gn_qp`, `gn_in`, `gn_qn` | 458.4 to 459.0 fF |
| `gp_ip`, `gp_qp`, `gp_in`, `gp_qn` | 480.8 to 481.5 fF |

About 330 fF of each tank node's figure lies between the tank and each gate net inside the coupling arrays.
Magic's sky130 rules count metal4 over metal3 within the MIM's own outline, where capm sits between them at
metal4's potential, so this part duplicates the capacitor itself; it is in parallel with 7.3 pF and moves the
frequency by well under 1 %. We kept it, since the benches simulate signoff's extraction.

## Checks

`signoff run signoff/qvco_core.toml` judges DRC (the kit's KLayout deck and Magic's full rules), LVS
against `spice/qvco_core.spice` and the extraction. While drawing we ran Magic's DRC on a flattened copy
after every change. Traps met on the way, each found by a check and fixed in the drawing:

| Check | What it found | Fix |
|---|---|---|
| Magic DRC | a via1 drawn at the contact's minimum size leaves metal1 without its directional overlap | every via is drawn with its metals grown by the extra overlap |
| Magic DRC, capm.11 | a metal3 stub into a bottom plate within 1.34 um of the MIM | plates are reached only on their via strip side, so the varactor and rail capacitors on the left are flipped |
| LVS | the footers' sources reached vss only through the substrate, because the footer's tap ring sits 0.37 um higher than the stacks' and missed the row's tap strap | the footer's ring is joined to the strap |
| KLayout DRC, via3.1_b | two via3 contacts 0.1 um apart merged into one cut that is longer than 0.2 um | a ladder capacitor moved so that its riser keeps clear of the varactor riser |
