# Logic bench: the first reference edge

In the first run of the logic bench (`python3 benches/logic/run.py cold_start_tt`) the tt cold start failed two
checks. One cycle had unknown controls, and the sequence order put the divider release at cycle 1, before the bias.
The controller was not at fault. The reference clock started high at time zero, so the plant's first rising
edge came in the same time step as the reset, before the asynchronous reset had reached the outputs. The bench read
x there and decoded it as all zeros, which looks like a released divider.

The bench now holds the clock low with the reset asserted for 1 ns before the clock starts. No cycle has unknown
controls since then, and the reset test checks the same outputs from the first nanosecond on.
