# vigiq

vigiq is a 4.0 GHz quadrature clock PLL on SKY130 (sky130A, 1.8 V ±5 %, −40 to 125 °C) for the half-rate
samplers of a group of 8 Gb/s receive lanes. It multiplies a 125 MHz reference by 32 and drives four CML clock
phases, I (clk0, clk180) for the data samplers and Q (clk90, clk270) for the edge samplers, with Q lagging I by
90°. The oscillator is a pulsed-bias quadrature LC VCO with no tail source: each tank is refilled by
three-device NMOS and PMOS stacks that AND the other tank's two nodes with the tank's own opposite node, so the
current pulses land at the tank's peak with no delay chain (Phase and Quadrature Pulsed Bias LC-CMOS VCO,
section 2).

```
ref ─► pfd ─► charge_pump ─► loop_filter ─► vctrl ─► qvco_core + 2 coils ─┬─ I tank ─► clk_buffer 0, 180 ─► clk0, clk180
        ▲  └─ late        ▲ trim            └─► vctrl_monitor ─ low, high │            div_input (I) ─► div2_cml ─► div2_tspc ─► div8 ─► fb
        │                 │                 band, cal_hold, cal_sel ─┘    ├─ Q tank ─► clk_buffer 90, 270 (swap) ─► clk90, clk270
        └────────────── fb┘                                               │            div_input (Q) ─► rotation_detect (clocked by I) ─► q_leads
                                                          bias ─► vbn, ibias, vbgn, vbgp, vcm (centre taps)
```

## Results

First closed loop, schematic with estimated wire loads. Every figure comes from the loop bench (section Closed
loop) in the CI run of commit 2800709 on a clean clone. The settling figures come from its settling run and the
rest from its transistor cycles. At slow that run stopped at the power figure, whose window ended a rounding
step past the last time point; the slow cycle figures below were computed from the same run's waveform with
the corrected window, which is the code that CI now runs. Every other row of the specification is open and
listed in `signoff/pending`.

| Row | Limit | tt | slow | fast | Run |
|---|---|---|---|---|---|
| lock_typical, lock: phase error deviation over the last 16 cycles | 20 ps | 2.3 ps | 1.6 ps | 0.6 ps | settling run |
| static phase offset (fb minus ref, printed beside it) | none | −48 ps | −79 ps | −38 ps | settling run |
| loop_count: divider periods that are not 32 tank periods, of 10 | 0 | 0 | 0 | 0 | transistor cycles |
| loop_correction: cycles whose pump charge has the wrong sign, of 10 | 0 | 0 | 0 | 0 | transistor cycles |
| phase error, first and tenth cycle | | 499, 285 ps | 499, 474 ps | 499, 249 ps | transistor cycles |
| power with all four buffers loaded, in lock | 36 mW at tt | 26.6 mW | 20.9 mW | 33.3 mW | transistor cycles |
| band code picked at the middle tap | | 4 | 5 | 4 | tuning runs |
| Kvco at the lock point | | 200 MHz/V | 86 MHz/V | 183 MHz/V | tuning runs (fit) |
| pump trim from the loop-gain rule | | 8 | 15 | 10 | tuning runs (fit) |
| varactor load on vctrl | | 1.09 pF | 0.87 pF | 1.06 pF | small-signal run |

The phase error of the transistor cycles falls slowly at slow, because Kvco there is 86 MHz/V and the trim
clips at 15, so the loop gain is about half the typical one. The earlier `signoff run` at commit 0272167 failed
`loop_count` at tt and `loop_correction` at fast through two faults of the measurement, which are described
in the note on the loop bench's count and first edge.

![Lock transient at tt](doc/plots/lock_transient.png)

The plot is the settling run at tt of `make` (`signoff sim signoff/vigiq.toml loop --corner tt`) at commit
808dc49, drawn by `vigiq/plot_lock.py`. That run gave the same tt figures as the table.

## Blocks

Every analog block is one hand-written SPICE subcircuit under `spice/`, with the reason for each size beside
the device. `qvco` (core and both coils), `divider` and `vigiq` are wiring levels. Block benches are under
`benches/blocks/`, and design notes, including each failure met on the way and its fix, are under `doc/notes/`.
The design review of the plan and the test or run that covers each finding is in `doc/design_review.rst`.

| Block | Function |
|---|---|
| qvco_core | 8 three-device stacks with AC-coupled gates, two 4-bit MIM banks, two pfet varactor pairs, enable footer |
| coil | pi model of the 1.5 nH centre-tapped coil, Q from the corner parameter `coil_q` (outside the drawn core) |
| clk_buffer | CML buffer with polarity select, 100 fF a side |
| div_input | cascoded CML receiver, one on each tank with equal loads |
| rotation_detect | CML master-slave latch that samples Q on I's rising edge |
| div2_cml, div2_tspc, div8 | CML ÷2, TSPC ÷2 and static ÷8 with a retimed output |
| pfd | matched receivers, tri-state PFD of kit flip-flops with a reset delay, and the `late` flag |
| charge_pump | current-steering pump with a replica amplifier and a 4-bit trim (50 µA + 6.25 µA a step) |
| loop_filter | R1, C1, C2, R3, C3 of kit parts, and the three calibration taps |
| vctrl_monitor | two comparators 0.4 V from each rail |
| bias | resistor-referenced current, mirrors, stack gate replicas, and the tank common mode |

Estimated wire loads are plain capacitors named `cw_*`, because the kit's wire-capacitance models carry no
values in this release (ngspice stops with `Undefined parameter [cm1f]`). They go once a block is drawn.

## Closed loop

The loop bench (`vigiq/loop.py`, bench `loop` of `signoff/vigiq.toml`) runs at each corner. It picks the band
code as band search will, by successive approximation on the frequency at the middle calibration tap, from short
transistor runs of the whole chip. It fits the tuning curve at that code from the low, middle and high taps,
applies the loop-gain rule (pump current inversely to the measured Kvco) and measures the varactor load on vctrl.

A full transistor run of the 1.2 µs settling transient costs far more than 30 minutes a corner (see CPU time
below), so the specification's two-run form serves:

- the settling run: PFD, pump, filter, bias and monitor as transistors, with the oscillator and divider replaced
  by a behavioural model (`benches/models/vco_divider_behav.spice`) fitted at that corner. It starts with vctrl
  at the fitted lock voltage and fb 0.5 ns late, and gives `lock_error_ps` and `static_offset_ps`;
- the transistor cycles: every block as transistors, started at the settled vctrl with fb 0.5 ns late, over
  twelve reference cycles. The last ten give `count_errors`, `wrong_corrections` and `power_mw`.

The loop bench's CPU time in `signoff run` at commit 0272167, one core a corner:

| Run | Simulated | tt | slow | fast |
|---|---|---|---|---|
| tuning (six short runs) | 5 ns each | 266 s | 271 s | 286 s |
| settling run | 1.2 µs | 735 s | 703 s | 908 s |
| transistor cycles | 89.6 ns | 1098 s | 991 s | 1070 s |
| full transistor run, extrapolated from the cycles | 1.2 µs | 245 min | 221 min | 239 min |

The transistor cycles took about 60 ms of CPU a time point (18,074 points at tt), and the 5 ps step limit
puts about 200 points in each nanosecond, so the full 1.2 µs transistor run would take about four hours a
corner. That is why the two-run form serves. The short run that finds the first fb edge before the reference is
placed (about 14 ns of the same deck) was added after that run, and took 144 s at tt and 176 s at fast in the CI
run of commit 2800709. The whole `signoff run` took 38 minutes on eight cores, the three corners
side by side.


## Sign-off

The project's sign-off is `signoff`, a tool that this project needs and that is installed on the machine (read
`signoff help`). It runs the benches at the typical, slow and fast corners and holds each figure to the locked
rows of the specification (`signoff/vigiq.limits.toml`, an equal copy of the locked file). Only a last line of
`SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is on the pending list,
`signoff/pending`, which also lists every part of the specification that is not built yet.

## Set-up

On a fresh machine, from the project root:

```
python3 -m pip install -r requirements.txt && make          # build, then the typical closed loop and its lock plot
python3 -m pip install -r requirements.txt && make check    # tests: pytest, signoff run on each configuration, open items
```

`make check` is the test command that CI runs (`.ci/run`).
