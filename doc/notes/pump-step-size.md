# Pump bench: the transient's step limit

The first pump run stopped at 14 ns with "timestep too small" (timestep 5e-24 s), naming a different node each time (`xcp:out#branch`, `band0`, `v_meter#branch`). The circuit was quiet until then, and switching to `gear` stopped it at the same instant. The step limit was 4 ps, which divides the 8 ns reference period exactly, so after 3500 steps the accumulated time lay within rounding of the second falling edge's breakpoint. A limit of 3.9 ps ran the same deck to the end.

We then used 9.7 ps to save time, and the bench reported a net charge at zero phase error of +5.0 fC a cycle at slow and -7.3 fC at fast, where the pump with `out` held by a source and a 2 ps step gave at most 1.3 fC. Rerunning the bench's own slow deck (band 3, trim 10, lock at 0.944 V) with a 1.9 ps limit gave -0.88 fC instead of +5.0 fC, so that figure was trap's error on the switches' fast edges. The bench now uses 1.9 ps, which divides neither the period, the 2 ns first edge nor the 50 ps edges, and at most two offset runs to fit the CPU budget. The step is not the whole story, though. The final slow run, at 1.9 ps with the committed filter, found +7.25 fC at zero error (band 6, trim 18, lock at 0.723 V), so a large charge remains at some lock points with the filter on `out`, and its cause is not traced yet.
