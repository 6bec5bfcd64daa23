# Replica amplifier input range

The first replica amplifier was two five-transistor OTAs in parallel, one with an nfet_01v8_lvt pair and a PMOS mirror load, one with a PMOS pair and an NMOS mirror. `benches/blocks/charge_pump_dc.spice` at typical showed the dummy node 0.14 V below out at 1.45 V.

The PMOS diode load drops about 1.1 V because the pfet_01v8 threshold is near 1 V, so the lvt pair's drains sat at 0.7 V and the pair went into triode once its input passed about 1.1 V. The PMOS half is off there, so nothing held the dummy node.

Both pairs now fold into one cascoded NMOS mirror with PMOS folding sources and cascodes, so the lvt pair's drains sit near vdd - 0.3 V. The dummy node now follows out within 3 mV from 0.35 to 1.45 V at typical (28 mV at 1.55 V).
