# The kit's mult does not multiply the device

The first cut of the pump built its binary trim legs with `mult=` on the kit FETs. `benches/blocks/charge_pump_dc.spice` then gave 25 uA at trim 8 and 64 uA at trim 15 instead of 100 and 144 uA.

In this release the kit FET subcircuits take `mult` as a parameter but use it only in their mismatch expressions. It never reaches the BSIM device, so every instance carried the current of one device.

The pump now repeats a unit cell (one 6.25 uA source with its cascode and one sink with its cascode) as separate instances: 8 fixed units and 1, 2, 4 and 8 units on the trim bits. The same applies to any block that relies on `mult=` of a kit FET for its current.
