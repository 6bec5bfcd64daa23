# divider: reset and the first fb edge

`rst` is one net for all three stages, but the stages leave reset in a set order so that none of them is released while its clock is undefined.

| Stage | Held state while `rst` is high | Released |
|---|---|---|
| div2_cml | master tails off, mp pulled about 0.35 V below mn, slave holds sp low | as `rst` falls |
| div2_tspc | precharge path cut, y pulled low, so z is high and `out` low | about 1 ns later, through a 100 kohm and 10 fF delay and two inverters |
| div8 | every flip-flop q low, so `fb` low | as `rst` falls, while its clock `out` of div2_tspc is still held low |

The CML stage has no static state once it runs, and its converter is AC-coupled, so while the CML stage is held the converter drifts to mid-rail. A TSPC stage clocked at mid-rail is not in a known state, which is why div2_tspc waits until the CML stage has produced full-swing edges. div8 sees no clock edge until div2_tspc leaves reset, so its release is clean.

After release, div2_tspc's `out` rises on the first rising `clk` edge. All three ripple flip-flops in div8 toggle on the first `clk` edge, and the retiming flip-flop passes q3 on the second. So the first `fb` rising edge comes two div8 clock periods after div2_tspc leaves reset, plus the stage delays.

The first fb edge comes a roughly fixed time after the release, about 3 ns at typical, set mostly by the RC delay in div2_tspc. In input cycles it therefore depends on the frequency and the corner (10.6 to 15.1 cycles over the count runs of the first cut). The releases of div2_cml and div2_tspc are both asynchronous to their clocks, so where `rst` falls within the input cycle moves the first edge too. In the release sweeps of the first cut at 4 GHz it came 11.8 to 13.3 input cycles after `rst` over the three corners, always at the same point of the input cycle for a given corner. Those sweeps were per-corner copies of what is now `divider_release.spice`, and they predate the CML stage's repair (see the note on free-running latches), which changed its latches and their bias but not the reset scheme. On the repaired stage the sweep at tt gave 11.7 or 13.2 input cycles, always at 0.83 of the input cycle.
