# Extracted core: what the benches read and what it costs

Once `qvco_core` has a layout in `signoff/vigiq.toml`, every bench that holds the core simulates an extracted
netlist instead of the schematic: tuning, qvco, startup, pump, model and loop. signoff's own extraction is
flat, keeps the schematic's port order and net names, writes each finger as a device of its own (nf = 1) and
renumbers the devices, and adds the parasitic capacitance between nets. This note covers what that does to
the benches and to the run time.

## Probes

No bench reads a device inside the core. The ones that look inside read nets by the schematic's path
(`v(xosc.xcore.gn_ip)`), which signoff keeps for an extracted cell.

| Bench | Inner nets of the core |
|---|---|
| startup | gn_ip, gn_in, gn_qp, gn_qn, gp_ip, gp_in, gp_qp, gp_qn (settling before the reads) |
| model, kicked and unkicked runs | the eight gate nets and nrail (bias points of the noise runs) |
| model, bias noise | gn_ip, gp_ip |
| model, varactor transfer | vg_ip_lo to vg_qn_hi, eight nets |
| model, device noise | the core flattened into the deck, with ip, in, qp, qn, the gate nets and nrail held by sources |
| model and loop, varactor gain | vb_lo and vb_hi, whose gate resistors get a 0.1 V step in a copy of the netlist |

Every one of these nets is in the first extraction of the drawn core (`build/layout/qvco_core.spice`, 69 nets
as in the schematic). Under a layout fault signoff keeps only the names that are labelled in the top cell, so
each net in the table must carry a label in the drawing. `tests/test_extraction_probes.py` checks that each
probed net is a net of the schematic core and that no bench reads a device there.

## Varactor gain runs

The model bench measures each varactor group's gain by raising its bias tap by 0.1 V in a copy of the netlist.
It used to find the four gate resistors by their names (`xrg_*`) with the tap as their first node. In the
drawn core's extraction they are `X22`, `X49`, `X229` and `X350`, and two of them list the tap second, so the
model bench would have stopped with "qvco_core has 0 gate resistors", and the loop bench's model comparison
with it. The copy now moves every resistor of the core that runs from the tap to one of the group's four `vg_`
nets, and fails unless it finds exactly one for each tank node. Parasitic capacitors on the tap stay where
they are. Both groups are found in signoff's extraction and in the merged netlist of the drawn core.

## Tank period of the start-up bench

The start-up bench spaces its eight Q kicks by the tank period that kick 0 measures between the 20th and 40th
rising zero crossing of the I tank. Before the enable the tank rests at round-off level (0.3 pV to 2.4 nV), and
its noise crossed zero 4 to 16 times depending on the netlist and the solver, which moved the window. The
bench used 257.1 ps at −40 °C on the schematic where the tank ran at 262.8 ps after the kick, and 254.1 against
267.4 ps on the stand-in below. The crossings are now counted from the I kick (`td` of the measure), and the
stand-in's run reads 267.4 ps.

## Cost

The stand-in for signoff's extraction is the schematic core with every multi-finger transistor written as
nf separate devices of w/nf, devices renumbered, the MIM units as drawn, and 400 capacitors of 0.1 to 2 fF
placed at random between tank nodes, gate nets, rails and inner nets (seed 1). It holds 579 transistors
against 147. Its capacitors load the tanks unequally (51, 40, 51 and 63 fF on ip, in, qp and qn), and its I/Q
error came out at 8.2 and 7.4° (mismatch samples 1 and 2 at tt) against 0.55 and 0.67° on the schematic, so the
stand-in's figures only show what tank asymmetry costs. Each bench ran at tt with `signoff sim -j 1` on a copy of the tree, one sample at a time for the
qvco bench, on a machine shared with other runs.

| Bench | Schematic core | Stand-in | Stand-in, KLU | Figures with KLU |
|---|---|---|---|---|
| qvco, per sample | 63.6, 75.8 s | 189.8, 181.9 s | 142.4, 159.1 s (with the short save list) | equal to 6 digits |
| tuning | 397.5 s | 1635.5 s | 1030.7 s | equal |
| startup, −40 and 125 °C | 312.7, 287.3 s | 721.8, 749.2 s | 627.6, 672.0 s (with the period fix) | 0 reversed starts, as before |

Pairs of scratch decks run back to back gave the share that each change saves.

| Deck (stand-in unless named) | Sparse | KLU | Change of the figures |
|---|---|---|---|
| qvco sample | 196.5 s | 144.7 s with the save list, 168.9 s without | none |
| three tuning points, code 0 | 75.8 s | 59.1 s | 1e-8 of the frequency |
| vctrl capacitance, AC | 4.1 s | 3.2 s | 1e-9 |
| start-up, kicks 0 and 1 | 204.7 s | 158.6 s | reads within 20 µV of 0 V |
| pump run, first 10 ns | 205.2 s | 143.1 s | 1e-6 fC of charge |

KLU cannot run `.noise`, so it stays out of the noise decks. The qvco deck used to keep every node, and the
stand-in's inner nodes took its memory from 0.3 to 0.8 GB a run.

## Merged fingers

Writing the parallel fingers back as one device per transistor is not neutral in the kit's model, because each
instance gets its own body network and its threshold shift follows the instance's width. On three tuning
points at code 0 (tt), merging every transistor of the stand-in raised the frequency by 0.7 to 2.3 % and cut
the swing by 3 to 11 %. Merging all but the varactors, as `layout/merge_fingers.py` does, raised it by
0.12 to 0.17 % and cut the swing by 0.8 %. On the drawn core the same comparison gave 0.09 to 0.12 % and
0.85 %, at 25.4 s against 67.8 s of CPU.

## Whole run

We scaled the CPU table of the CI run of commit b18db26 by these factors and kept that run's packing (7.5
cores busy on the rows, 5.5 on the faults, 3 minutes of crossings). On eight cores, signoff's
finger-by-finger netlist would take about 119 minutes, or 104 with KLU and the save list. The merged
netlist of the drawn core costs 1.19 times the schematic on a qvco sample and 1.24 times on three tuning
points, which gives about 63 minutes, or 55 with the same changes. Neither estimate counts the layout build,
its checks or the core's own configuration.

The loop bench's transient runs and the model bench's oscillator runs take KLU as well. The model bench at tt
gave a phase margin of 58.3356° with it against 58.3354° without, and the measured whole run is in the README's
CPU table.
