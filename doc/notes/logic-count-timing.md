# Controller: count arithmetic missed setup at the slow corner

The first run of the controller through the stock flow (`flow/run.sh` on the work tree, slow and fast Liberty
with a 5 % derate) missed setup by 2.59 ns after the clock tree, at ss, 100 °C and 1.60 V. Every failing endpoint was in
band search or loop-gain calibration. The worst path started at the fb counter's frozen count and ran through
the span subtraction, its saturation and the frozen-code test into `span`, about 10 ns of logic against the 8 ns
reference period. Band search also chained two distance subtractions, a compare, a select and the residual's
clipping in one cycle, and the gain calibration put the trim table behind the count subtraction.

## Fix

The counter now raises `done` one cycle after it loads the count. Band search and gain calibration register
what they derive from the count (distance to the target, clipped residual, span, the frozen-code test, the count
difference and its tests) on every cycle, so these registers hold the new count's figures when `done` arrives,
and the decisions then use registers only. Each count takes one reference cycle longer, and a cold start in the
logic bench now locks after 52822 cycles (422.6 µs) against 422.5 µs before. Every case of the logic bench
passed again (`signoff sim signoff/vigiq.toml logic`).

With the registers in place the flow still missed by 1.12 ns, now inside the span register's own
subtraction, because the platform's adder map builds every adder as a ripple chain of full-adder cells
(0.4 to 0.8 ns a bit at the slow corner). `flow/config.mk` leaves the adder map empty, as the flow's own
example design does, so that ABC maps the arithmetic for delay. The slack after the clock tree was then 0.27 ns
in the same kind of run, and the routed figures of the CI run of commit 92d1704 are 0.576 ns of setup slack at
slow and 0.107 ns of hold slack at fast.
