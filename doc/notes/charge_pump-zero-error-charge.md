# Charge pump: charge at zero phase error with the filter on

The pump bench found +7.66 fC a cycle at zero phase error at slow and -5.25 fC at fast, against under 1.3 fC from the block bench with `out` held by a source. The filter was not the cause. The pump's UP and DN currents differ by a few per cent, with a sign that follows the corner, and between pulses that difference flows into the dummy node. The replica amplifier that holds the dummy on `out` could only supply about 10 uA, so it settled with tens of millivolts of offset to carry it. The switch-side nodes `sp` and `sn` follow the dummy between pulses, and at every switch-over they shared their charge with `out`.

## What the runs showed

We reran the pump bench's own slow deck from the earlier bench run (band 6, trim 18, vctrl 0.723 V, 160 uA pump, filter of 16 kohm and 90 pF) with meters in series with each steering switch. All runs are schematic, with the sign-off's models and its ngspice settings.

| Figure | Value |
|---|---|
| UP charge a cycle | 60.8 fC |
| DN charge a cycle | 53.4 fC |
| Net charge | +7.3 fC (bench: +7.25 fC) |
| dummy less `out`, mean | +46 mV |
| UP and DN in DC at 0.72 V, code 0 | 71.4 and 69.2 uA (+3.2 %) |
| UP and DN in DC at 0.72 V, code 16 | 139.2 and 133.2 uA (+4.4 %) |
| UP and DN in DC at 0.8 V, fast, code 16 | 196.1 and 201.9 uA (-2.9 %) |

At slow the UP side is 4.4 % stronger, so about 6 uA flows into the dummy between pulses and the amplifier's pairs sit 46 mV off balance to carry it. The overlap of the two pulses with 4.4 % mismatch is worth only about 2.5 fC of the 7.3 fC, and the rest is `sp` and `sn` (about 0.1 to 0.2 pF together) moving by the dummy's offset at each edge. At fast the mismatch and the offset change sign, which is why the charge did too.

Note that the same slow deck run without the sign-off's `.spiceinit` (HSPICE compatibility mode) gives +1.3 fC and a 13 mV offset, so scratch decks must run with that file in their folder to be comparable.

When we raised the middle current to 240 uA by widening the units, the mismatch grew past what the amplifier could carry. The dummy fell to 0.35 V and the net charge reached -137 fC a cycle at slow. Eight units in each tail and fold (about 40 uA) brought the dummy back, but 66 mV below `out`, and left -27 fC.

## Fix

Three changes, all in `charge_pump.spice`:

1. The local reference devices now have the same widths as the unit cell (3 um sink, 7.5 um source), so the mirrors copy between equal devices. With wider units than references the DN side came out stronger.
2. The replica amplifier has eight units in each tail and fold, so it keeps the dummy on `out` through a pulse of either side alone.
3. A matching loop nulls the UP and DN difference itself. A small lvt pair compares the dummy with `out` and integrates on 2 pF, and its output sets a sink on `sn` that works against a fixed 25 uA source. DN can then move by 25 uA either way, which covers 5 % at code 31. With no difference left to carry, the amplifier's offset falls to about 1 mV.

4. The PFD's last driver inverters grew by 1.5 times with the steering switches (18 um and 6 um), so the switch edges and the drivers' overlap stay as they were tuned.

The loop is an integrator at about 1.5 MHz against the follower's 40 MHz, so it does not act within a reference cycle. It settles at power-up with the pump's operating point.

## Result

Pump bench deck with the revised filter (12 kohm, 120 pF) and the 240 uA pump at a fixed band, trim and vctrl, zero phase error, schematic. The first three rows have changes 1 to 3 only, and the last has all four.

| Corner | Band, trim, vctrl | UP | DN | Net charge | dummy less `out` |
|---|---|---|---|---|---|
| typical | 5, 19, 0.807 V | 70.6 fC | 72.5 fC | -1.86 fC | -0.3 mV |
| slow | 6, 20, 0.723 V | 90.0 fC | 93.2 fC | -3.19 fC | -0.9 mV |
| fast | 4, 18, 0.776 V | 58.7 fC | 60.1 fC | -1.43 fC | -0.2 mV |
| slow, drivers scaled | 6, 20, 0.723 V | 90.7 fC | 91.8 fC | -1.03 fC | -1.9 mV |

Without the scaled drivers the charge had one sign at every corner, which pointed at the slower edges of the larger switches. The pump bench figures at each corner with the committed design are in the pump bench's results note.

## Later runs

The matching loop's first integrator had an lvt NMOS pair alone and lost its gain in the top 0.25 V of the window. It now has a complementary input, and its runs over the window, from `en` low and with mismatch are in the note on the matching loop at the top of the window. The loop now compares the two ends of a resistor in the follower's output rather than the dummy with `out`, and works against a fixed source of about 65 uA (note on the matching loop under mismatch).
