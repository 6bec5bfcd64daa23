# qvco bench: a recovered operating point read as a failure

In the CI run of commit 3514202 one of the 60 qvco runs, sample 9 at the fast corner, gave no figure, so the rows
`duty_low`, `duty_high` and `iq_error` had no value there. ngspice had not failed. At that sample both gmin
steppings failed to find the operating point, source stepping then met a singular matrix at `xdiv2.ckin` (the
AC-coupled clock node of `div2_cml`, held only by its bias resistor while the sources are scaled down), and the
stepping completed. The transient ran to its end with all 6401 points. The command benches' log scan in
`vigiq/spice.py` counted every "singular matrix" line as a failure, so it stopped the bench.

The scan now leaves out a singular matrix that falls inside a source stepping which completes, and still counts
one that falls in a stepping that fails or anywhere else (`tests/test_spice.py`). With that change the same
sample gives 0.65 degrees of I/Q error and 49.85 to 50.05 % duty (`signoff sim signoff/vigiq.toml qvco --corner
fast --samples 20`, schematic). The other 19 samples of that run gave the same figures as the CI run.
