# div2_cml: outb converter lifted over vdd by its own input edges

The stress bench (`signoff sim signoff/vigiq.toml stress --corner fast`, extracted core) listed `xdiv2.xbbn` at 1.980 V in the band15_low case. The stress circuit holds the divider in reset, as during the rotation reads.

## Cause

The node is `outb` (`ck2b` in the bench), the output of the second converter's inverter. That converter is there so that both slave outputs carry equal load, and `outb` drives nothing but its own 3 fF wire. In reset the slave's outputs still carry the clock's feedthrough, which the self-biased slicer amplifies, so `outb` switches rail to rail at the clock rate. Each rising edge of `outbs` couples through the inverter's gate-drain capacitance onto `outb` before the pfet lets go of it, and with so little capacitance on `outb` that kick reached 91 mV over vdd. `out` has the same inverter but drives the TSPC clock input and its wire, and stayed under vdd in that case.

The same happens while the divider counts. A scratch copy of the divider bench deck at fast (from `signoff sim signoff/vigiq.toml divider --corner fast`, with `ck2b` and `ck2` measured from 10 to 40 ns) gave `outb` 2.008 V at 3.3 GHz and 2.007 V at 4.75 GHz.

## Fix

`outb` now carries a 3.5 by 3.5 µm MIM capacitor to vss, about 28 fF, twice the TSPC clock input's stand-in in the start-up and stress benches. Variants on the same divider deck copy:

| `outb` load | `outb` peak at 3.3 / 4.75 GHz | lowest |
|---|---|---|
| wire only (before) | 2.008 / 2.007 V | -0.056 V |
| minimum inverter, wire only | 1.985 / 1.984 V | -0.064 V |
| 2.3 by 2.3 µm, as the TSPC stand-in | 1.955 / 1.952 V | -0.038 V |
| 3 by 3 µm | 1.937 / 1.905 V | -0.031 V |
| 3.5 by 3.5 µm (built) | 1.917 / 1.822 V | -0.026 V |

A load equal to the TSPC stand-in fixed the reset case (1.882 V in the band15_low rerun) but not the counting divider, so the capacitor is larger than `out`'s load. A minimum inverter alone shrinks the coupling and the load together and gained little.

## Result

A rerun of the stress bench's band15_low deck at fast with its rawfile kept gave `outb` 1.728 V at most, against 1.981 V before. `signoff sim signoff/vigiq.toml stress --corner fast` of this tree lists no div2_cml device over the rating, and neither does the same command at tt. In the reruns of all six stress cases the divider's worst device is the slave latch's `xlp`, 1.922 V from drain to bulk at the start-up overshoot in band15_low, its load node 32 mV over vdd.

`signoff sim signoff/vigiq.toml divider --corner fast` of this tree gave `miscounts = 0` and fb duty of 50.25 and 50.37 %, as before. The divider level drew 2.73 and 2.98 mW at 3.3 and 4.75 GHz, against 2.59 and 2.80 mW from the same command on the tree before the change, the cost of switching the added capacitor.

`out` itself reaches 1.949 V at 3.3 GHz and 1.941 V at 4.75 GHz in the divider deck copy at fast, before and after, through the same coupling. That is 1 mV under the rating, and only while the divider counts, which no case of the stress bench covers.

## The slicer outputs

The stress bench now releases the divider from reset at 21 ns in every oscillator case, so that it counts through the steady swing. `out` had reached 1.949 V at fast while counting, from the same gate-drain kick of the converter inverter. Each slicer output (`outs`, `outbs`) now carries a 2.3 by 2.3 um MIM capacitor to vss, about 12 fF, which slows the edge that couples through. Plates of 3.5 um made the divider miscount at slow and 4.75 GHz, so the smaller plate stands.

With it, `signoff sim signoff/vigiq.toml stress --corner fast -j 2` gave 1.936 V for the divider's worst devices (the slicer's output nfet `xsln.xn2`, drain to source, and the converter's `xbbn`), during the release at 21.6 ns, all under the rating.

