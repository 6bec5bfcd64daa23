# Model: second pump sweep stalled

The model measures the pump's UP and DN currents over the vctrl window (0.35 V to vdd − 0.35 V) at the trim that the calibration picks.

## What went wrong

Both sweeps first ran in one ngspice process, the DN sweep after `alter` of the four switch sources. In the model bench at tt (schematic, trim 10) the UP sweep finished and the DN sweep then ran for over two and a half CPU minutes without a point, where the same sweep alone takes about 10 s. That run was stopped.

## Fix

Each side now runs in its own deck with its own operating point, in 0.02 V steps. Both sides together take about 21 CPU seconds at tt.
