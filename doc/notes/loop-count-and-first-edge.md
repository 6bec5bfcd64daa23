# Loop bench: a miscount and a wrong-sign correction that the loop did not make

The first full run of the loop bench failed `loop_count` at tt (one fb period counted as 33) and
`loop_correction` at fast (all ten cycles wrong). Neither came from the circuit.

The count took the tank's rising edges between successive fb edges. The divider's latency is close to a whole
number of tank periods, so a tank edge fell 0.4 ps before an fb edge and moved across it as the frequency
drifted. Each fb period is now divided by the median tank period inside it and rounded, which a real divider
slip of one cycle still moves by one.

The first reference edge was placed from the divider's release latency measured on its block bench
(12.5 tank cycles). At fast the real first fb edge came 0.5 ns earlier, so the cycles started at 4 ps of phase
error instead of 0.5 ns. There the pump's own offset (+8 fC a cycle, the static offset of about -40 ps) sets
the sign of the charge, and every cycle looked wrong against zero error although the loop was moving towards
its settled offset. A short run of the same deck with ref held low now finds the first fb edge, and the
reference is placed 0.5 ns ahead of it, so each corner starts at the same error as the settling run.

Both were seen in `signoff run signoff/vigiq.toml` at commit 0272167 (build/signoff/vigiq/spec/loop).
