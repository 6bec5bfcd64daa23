# loop_filter: the vctrl capacitance moves the second pole

`benches/blocks/loop_filter_ac.spice` puts the impedance peak phase at 1.30 MHz, not near the 1.9 MHz crossover. It reads -36.5 degrees for the impedance at 1.9 MHz, against the -22.6 degrees that a zero at crossover/5 and a second pole at crossover x5 would give. Fitting a zero and a pole to the phase peak gives 0.41 MHz and 4.15 MHz at typical.

Below the third pole, R3 is small next to the reactance of the 1.40 pF on vctrl, so that capacitance adds to C2 at `in`. The second pole is set by C1 in series with C2 plus 1.4 pF (2.2 pF in all), which puts it at about 2.2 times the crossover. With the third pole's own 4.8 degrees at 1.9 MHz, a hand calculation gives about 49 degrees of phase margin before the PFD's sampling delay, against a 55 degree limit.

The block keeps the values that the vigiq architecture gives in its section on the divider, PFD, pump and filter (R1 20 kohm, C1 20 pF, C2 = C1/25, R3 5 kohm). The fix is a loop-level choice. Two sets that restore about 63 degrees in the same hand calculation are C1 = 35 pF and R1 = 12 kohm with no C2, or C1 = 55 pF and R1 = 7.6 kohm with C2 = 0.8 pF. Each keeps the zero and the third pole where they are, and each needs a larger Icp for the same crossover (1.4 and 2.3 times, from the impedance at 1.9 MHz). Neither has been simulated on transistors.

The filter has since been redesigned together with the pump current, with the vctrl load counted as C2 and no C2 or C3 of MIM (loop filter results).
