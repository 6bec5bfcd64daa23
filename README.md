# vigiq

vigiq is a 4.0 GHz quadrature clock PLL on SKY130 (sky130A, 1.8 V ±5 %, −40 to 125 °C) for the half-rate
samplers of a group of 8 Gb/s receive lanes. It multiplies a 125 MHz reference by 32 and drives four CML clock
phases, I (clk0, clk180) for the data samplers and Q (clk90, clk270) for the edge samplers, with Q lagging I by
90°. The oscillator is a pulsed-bias quadrature LC VCO with no tail source: each tank is refilled by
three-device NMOS and PMOS stacks that AND the other tank's two nodes with the tank's own opposite node, so the
current pulses land at the tank's peak with no delay chain (Phase and Quadrature Pulsed Bias LC-CMOS VCO,
section 2). A SystemVerilog controller running from the reference brings the chip up, picks the band,
calibrates the loop gain and watches lock.

```
ref ─► pfd ─► charge_pump ─► loop_filter ─► vctrl ─► qvco_core + 2 coils ─┬─ I tank ─► clk_buffer 0, 180 ─► clk0, clk180
        ▲  └─ late        ▲ trim[4:0]       └─► vctrl_monitor ─ low, high │            div_input (I) ─► div2_cml ─► div2_tspc ─► div8 ─► fb
        │                 │                 band, cal_hold, cal_sel ─┘    ├─ Q tank ─► clk_buffer 90, 270 (swap) ─► clk90, clk270
        └────────────── fb┘                                               │            div_input (Q) ─► rotation_detect (clocked by I) ─► q_leads
                                                          bias ─► vbn, ibias, vbgn, vbgp, vcm (centre taps)
fb, ref, late, low, high, q_leads ─► vigiq_ctrl (rtl/, on ref) ─► band, trim, swap, enables, cal_hold, cal_sel, div_rst, locked, cal_fail
```

## Results

The rows below are from the CI-like run of commit 124da1f on a clean clone (`.ci/run`, empty HOME, shared/
beside it). It judged `signoff/crossings.toml`, `signoff/qvco_core.toml` and `signoff/vigiq.toml` as SIGNOFF
PASS, caught all five planted faults, and `.ci/run` exited 0 after 115.3 minutes: under the 120 at which CI
stops, but far over the project's 45 (`ci_time`). No log of the run shows ngspice's fallback to a transient
operating point. That machine runs about 2.2 times slower than the one of the earlier runs (the logic bench,
whose RTL and bench are unchanged since commit d6451f9, took 330 s of one core alone in `signoff sim` against
149 s in that commit's run), so every configuration doubles signoff's time-outs (`patience = 2`). Every row is
met at every corner, beside the stretch row `iq_error_stretch`, which gates nothing and is missed at tt
(1.001°) and slow (1.46°) and met at fast (0.95°).

Every bench that holds the oscillator (tuning, qvco, startup, pump, model and loop) simulates the drawn core as
extracted, with the other blocks as schematics with estimated wire loads. signoff prints such rows as met or
missed "on the schematic", because not every block of the bench is drawn. The divider bench holds no core.

| Row | Limit | tt | slow | fast | Source |
|---|---|---|---|---|---|
| band_low: lowest frequency of the lowest band | ≤ 3.9 GHz | 3.651 | 3.587 | 3.638 | tuning bench, extracted core |
| band_high: highest frequency of the highest band | ≥ 4.1 GHz | 4.297 | 4.319 | 4.276 | tuning bench, extracted core |
| band_overlap: smallest overlap of adjacent bands | ≥ 30 % | 305 | 231 | 339 | tuning bench, extracted core |
| iq_error: I/Q error, worst of 20 mismatch samples | ≤ 2° | 1.00 | 1.46 | 0.95 | qvco bench, extracted core |
| iq_error_stretch (stretch, gates nothing) | ≤ 1° | 1.001 | 1.46 | 0.95 | qvco bench, extracted core |
| duty_low: lowest duty cycle, 20 samples | ≥ 47 % | 49.78 | 49.62 | 49.84 | qvco bench, extracted core |
| duty_high: highest duty cycle, 20 samples | ≤ 53 % | 50.25 | 50.42 | 50.17 | qvco bench, extracted core |
| startup: reversed starts of 8, at −40 and 125 °C | 0 | 0, 0 | 0, 0 | 0, 0 | startup bench, extracted core |
| divider: miscounts at 3.3 and 4.75 GHz | 0 | 0 | 0 | 0 | divider bench, schematic |
| jitter, 10 kHz to 40 MHz | ≤ 1.5 ps | 0.41 | 0.43 | 0.65 | model, estimate from the ISF and device noise, extracted core |
| bandwidth, closed loop | 2.5 to 4 MHz | 2.88 | 3.13 | 2.79 | model, extracted core |
| phase_margin | ≥ 55° | 59.9 | 57.2 | 61.3 | model, extracted core |
| spur: reference spur | ≤ −42 dBc | −107.3 | −94.6 | −100.4 | pump bench, Kvco of the extracted core |
| power, four buffers loaded, locked | ≤ 36 mW at tt | 30.2 |  |  | loop bench, transistor cycles, extracted core |
| lock_typical, lock: phase error deviation, last 16 cycles | ≤ 20 ps | 0.93 | 0.64 | 3.19 | loop bench, settling run |
| loop_count: divider periods that are not 32, of 10 | 0 | 0 | 0 | 0 | loop bench, transistor cycles, extracted core |
| loop_correction: wrong-sign corrections, of 10 | 0 | 0 | 0 | 0 | loop bench, transistor cycles, extracted core |
| model_agreement: model against transistors on a 0.2 ns step | ≤ 20 % | 7.5 | 6.7 | 8.0 | loop bench, both runs |
| logic_bench: failed checks | 0 | 0 |  |  | logic bench, RTL |
| logic_reset: unknown outputs after reset | 0 | 0 |  |  | Icarus reset test, RTL |
| logic_setup: worst setup slack, slow and fast Liberty, 5 % derate | ≥ 0 ns | 0.576 |  |  | flow bench, routed |
| logic_hold: worst hold slack, slow and fast Liberty, 5 % derate | ≥ 0 ns | 0.107 |  |  | flow bench, routed |
| logic_route: routing DRC, antenna and unrouted nets | 0 | 0 |  |  | flow bench, routed |
| core_iq_error: I/Q error of the core alone, no mismatch (`signoff/qvco_core.toml`) | ≤ 0.5° | 0.073 | 0.076 | 0.029 | core bench, extracted core |
| device_rating (own row): largest voltage across two terminals of a 1.8 V device | ≤ 1.95 V | 1.842 | 1.750 | 1.938 | stress bench, extracted core |
| band_low_margin (own row): lowest frequency of the lowest band, 3 % under 3.9 GHz | ≤ 3.783 GHz | 3.651 | 3.587 | 3.638 | tuning bench, extracted core |
| band_high_margin (own row): highest frequency of the highest band, 3 % over 4.1 GHz | ≥ 4.223 GHz | 4.297 | 4.319 | 4.276 | tuning bench, extracted core |
| band_code_centre (own row): codes between the rules' band code and the nearer end of the bank | ≥ 4 at tt | 5 |  |  | tuning bench, extracted core |
| pump_match (own row): largest UP less DN over the monitor's window | ≤ 1 % | 0.05 | 0.07 | 0.04 | pump_match bench, schematic |
| pump_dummy (own row): largest dummy less out over the monitor's window | ≤ 2 mV | 0.85 | 1.71 | 0.63 | pump_match bench, schematic |

The same run judged `signoff/qvco_core.toml` (zero DRC errors in KLayout and Magic, an LVS match, the
extraction and `core_iq_error`) as SIGNOFF PASS, and its planted fault `layout_ip_port_detour` was caught. It
judged `signoff/crossings.toml` as SIGNOFF PASS: the project's own row `divider_hot` gave no miscount at
slow_low_passives and fast_hot, `device_rating` gave 1.800, 1.873, 1.755 and 1.947 V at slow_cold, fast_hot,
slow_low_passives and fast_high_passives, and the tuning bench gave these band edges on the extracted core
(own rows, 3 % beyond 3.9 and 4.1 GHz):

| Crossing | lowest band's bottom (≤ 3.783 GHz) | highest band's top (≥ 4.223 GHz) | smallest overlap (≥ 30 %) | code picked, codes to the nearer end |
|---|---|---|---|---|
| slow_cold | 3.577 | 4.284 | 243 | 4, 4 |
| fast_hot | 3.765 | 4.339 | 313 | 8, 7 |
| slow_low_passives | 3.752 | 4.347 | 331 | 8, 7 |
| fast_high_passives | 3.510 | 4.248 | 248 | 3, 3 |

The planted fault of `signoff/qvco_core.toml` was caught, and so were the four of `signoff/vigiq.toml`
(`startup_readout_inverted`, `divider_slave_clock_phase`, `pump_unit_width` and `logic_tap_side`).

The figures below are from the same run. The static offset is the mean of the phase error over the last 16
cycles, which the lock rows leave out.

| Figure | tt | slow | fast | Run |
|---|---|---|---|---|
| band code, trim code picked by the rules | 5, 17 | 5, 16 | 5, 18 | loop bench |
| Kvco at the lock point | 145 MHz/V | 157 MHz/V | 137 MHz/V | loop bench, fitted |
| calibration chord over the slope at the lock point | 1.070 | 1.122 | 1.028 | loop bench |
| static phase offset | −11.6 ps | −9.3 ps | −4.8 ps | loop bench, settling run |
| vctrl excursion after the step, margin to the pump's window | 49, 476 mV | 46, 435 mV | 61, 483 mV | loop bench, settling run |
| model step error, settling run and transistor cycles | 7.8, 4.2 % | 6.4, 2.7 % | 8.7, 8.7 % | loop bench |
| I/Q error a pair over 20 samples, budget and samples' rms | 0.394°, 0.38 to 0.40° | 0.604°, 0.49 to 0.62° | 0.358°, 0.34 to 0.49° | `make iq-budget` on commit 99ff0e0, `make iq-stats` of this run |
| power at the loop's lock point | 30.2 mW | 24.1 mW | 38.9 mW | loop bench, transistor cycles |
| reference spur and static offset of the pump bench near vdd − 0.45 V | −78.4 dBc, −8.8 ps | −76.1 dBc, −11.0 ps | −82.2 dBc, −7.1 ps | pump bench |
| UP less DN with the kit's mismatch, two samples a corner | within 0.25 % | | | `pump_match` bench with samples on commit 36017fe |

The I/Q row is met at every corner since the clock buffers were sized against a budget by source (note on
the I/Q error). The budget shifts one device at a time at the operating point and sums each device's share
times the kit's Pelgrom sigma, with the kit's geometry factor on nfet_01v8 thresholds. Before the buffers were
resized it gave 0.98° rms a pair at slow, 70 % of it from the buffers' input pairs. With 48/0.3 µm pairs,
three load branches a side, 1.9 mA tails and a reference sink of four unit devices, it gives 0.394, 0.604 and
0.358° rms a pair at tt, slow and fast on the re-centred tank (`make iq-budget`, `signoff sim` on commit
99ff0e0). In the CI-like run of commit 124da1f the 20 samples give 0.38 to 0.40°, 0.49 to 0.62° and 0.34 to 0.49° rms a pair at tt, slow and fast (`make iq-stats` of its run folders), with means a pair within 0.24, 0.26 and 0.15°, and a worst I/Q error of 1.00, 1.46 and 0.95°. The plan's 0.5° a pair is not reached at slow, where the buffer input pairs (0.44°) and
the nmos stacks' ext devices (0.28°) set it (`iq_pair_budget`). The qvco and core benches find their band code
and lock voltage in every run by the controller's rules on their own circuit, so the I/Q and duty rows judge
the code on which the product locks. The power of each block, metered at its supply pins in the loop bench's
transistor cycles, is in the datasheet (`doc/datasheet.md`), whose tables `vigiq/datasheet.py` generates from a
run's `spec/values.csv`; it is that of the CI-like run of commit 124da1f.

### Device ratings

The stress bench (`vigiq/stress.py`) holds every 1.8 V transistor of the oscillator section (bias, core,
coils, clock buffers, receivers, detector and the divider's first stage) to the kit's 1.95 V across any two
terminals. It runs both bias enable edges, the oscillator's start at its enable code, codes 0 and 15 at
both ends of the vctrl window, and en and en_bias falling together, with the divider counting from 21 ns in
every oscillator case. Before these changes it found 154 devices over the rating at tt and 178 at fast, up to
2.83 V. The switched-out bank nodes now hang on their tanks, vbgp rests on vcm while the bias is off, vcm ramps
at both edges, the varactor ladder stays biased, parked nodes in the bias block, the detector, the clock
buffers and div2_cml are held, each coil's centre tap reaches vcm through about 10 Ω that damps the two tanks'
common-mode ring, and the divider's slicer outputs carry a small load (design review, rows 52, 53 and 64 to
71). The row was met at every corner and crossing in the run of commit d6451f9, where the closest was fast
(1.939 V, the bias block's `xma_inn` at the bias fall). In the runs of commits 81d530e, 1409824 and 124da1f it is met at the four
crossings, the closest at fast_high_passives (1.947 V, a bit-3 bank switch gate to bulk at the fall of en in
the longer band15_low run), where the pmos `ext` stack devices see 1.900 V source to gate. It gives
1.842, 1.750 and 1.938 V at tt, slow and fast, the closest at fast on the bias block's `xma_inn` gate to bulk when en and en_bias fall together
(stress results note for the earlier run).

The pump's matching loop now nulls the replica amplifier's own current across a 10 kΩ sense resistor, so that
its offset no longer reaches UP less DN. With the kit's mismatch, two samples a corner kept UP less DN within
0.25 % over the whole monitor window, and the offset budget at tt (`make pump-budget`, one device group
shifted at a time with the loop closed) gives at most 0.58, 0.63 and 0.55 % at 3 sigma at tt, slow and fast
over both ends of the window (charge pump mismatch note).

### Operating points

A run whose log shows ngspice's fallback to a transient operating point ("Transient op started") fails under
its deck's name, in every command bench (`vigiq/spice.py`). The loop and pump benches start each deck from an
op pass of the same deck, whose node voltages become its `.ic`, and a deck that holds the charge pump gets
a pre-pass without it first, because the whole netlist defeats gmin and source stepping at fast. The pump
matching bench's sweep, whose three matching loops defeat the stepping too, starts from the supply's rise and
holds 4 µs before its ramp. The fallback had left the switched-out bank nodes of the loop bench's transistor
cycles at fast at 0.51 to 0.62 V instead of 0.92 V, and the cycles' model step error read 19.9 % (note on the
loop bench's operating points). The comparison now takes its step from fb's steady edges, since the first fb
edge after the divider's release comes about 6 ps early.

![Lock transient at tt](doc/plots/lock_transient.png)

The tuning, lock and phase-noise plots are drawn from the tuning, loop (settling run) and model benches' run
folders at tt of the CI-like run of commit 124da1f, by `vigiq/plot_tuning.py`, `vigiq/plot_lock.py` and
`model/plot.py`. The layout plot is drawn from the GDS of the CI-like run of commit 81d530e by `layout/plot.py`;
the layout has not changed since.

## Blocks

Every analog block is one hand-written SPICE subcircuit under `spice/`, with the reason for each size beside
the device. `qvco` (core and both coils), `divider` and `vigiq` are wiring levels. Block benches (design aids,
one copy each) are under `benches/blocks/`, the row benches are listed under Benches below, and design notes,
including each failure met on the way and its fix, are under `doc/notes/`. The design review of the plan and
of the first loop, with the test or run that covers each finding, is in `doc/design_review.rst`.

| Block | Function |
|---|---|
| qvco_core | 8 three-device stacks with AC-coupled gates, NMOS footer and PMOS header on `en` in four quarters, two 4-bit MIM banks (91 to 696 fF a side) whose switched-out nodes hang on their tank nodes and whose switched-in nodes are held at vss by 1.5/0.5 µm pull-downs, two groups of 14 AC-coupled pfet varactor cells a node, gates on ladder taps at 0.44 and 0.86 of vdd that stay biased while disabled, the upper group's source and drain at 0.22 of vdd; drawn in Magic and simulated extracted |
| coil | pi model of the 1.02 nH centre-tapped coil, Q from the corner parameter `coil_q` (outside the drawn core), its centre tap reaching vcm through about 10 Ω of n-diffusion |
| clk_buffer | CML buffer with polarity select (0.8 pF on each select gate) and its own tail reference (a sink of four vbn unit devices), 48/0.3 µm input pairs, three load branches a side and a 1.9 mA tail (l = 1), 100 fF a side |
| div_input | cascoded CML receiver with its own tail reference (l = 1 tail), one on each tank with equal loads |
| rotation_detect | CML master-slave latch that samples Q on I's rising edge, tail nodes parked on vss while disabled |
| div2_cml, div2_tspc, div8 | CML ÷2 with tail sources, 8 µm latch pairs for a weak clock, AC-coupled clock and loaded slicer outputs, TSPC ÷2, static ÷8 with a retimed output |
| pfd | matched receivers, tri-state PFD of kit flip-flops with a reset delay, overlapping switch drivers, and the `late` flag |
| charge_pump | current-steering pump with a replica amplifier that drives the dummy through a 10 kΩ sense resistor, a slow loop with a complementary input that nulls the amplifier's current over a 65 µA range from 0.35 V to vdd − 0.35 V, and a 5-bit trim, (17 + f) units or 1.94 (17 + f) units, 240 µA at code 16 |
| loop_filter | R1 12 kΩ and C1 120 pF of kit parts, R3 130 Ω into the vctrl load, and calibration taps at 4/12, 1/2 and 8/12 of vdd |
| vctrl_monitor | two comparators 0.4 V from each rail |
| bias | resistor-referenced current, mirrors, stack gate replicas with a long-channel sink mirror for `vbgp` (tied to `vcm` while disabled), and the tank common mode, which ramps over about 0.5 µs at enable and drains over several µs |

Estimated wire loads are plain capacitors named `cw_*`, because the kit's wire-capacitance models carry no
values in this release (ngspice stops with `Undefined parameter [cm1f]`). They go once a block is drawn.

## Drawn core

`qvco_core` is the one drawn block. `layout/qvco_core.tcl` places the kit's generated devices in Magic and
draws every wire by coordinates; `make layout` writes `build/layout/qvco_core.gds` (never committed), extracts
it with `signoff extract` (capacitance only) and merges each transistor's fingers back into one device
(`layout/merge_fingers.py`). Both `signoff/qvco_core.toml` and every bench of `signoff/vigiq.toml` simulate
that netlist. The I half is drawn once and the Q half is its mirror image, so the four tank nodes carry the
same 1005.17 fF of extracted capacitance. The stack gates cross between the halves in a middle column
whose bus order repeats every coupling for each quarter turn of the phases (note on the drawn core).

![Drawn QVCO core](doc/plots/qvco_core_layout.png)

The cell is 306.0 x 362.1 µm (110,789 µm2), without the coils. `signoff run signoff/qvco_core.toml` judges DRC
(KLayout and Magic), LVS against `spice/qvco_core.spice`, the extraction, and the row `core_iq_error`: the I/Q
error of the extracted core alone between two equal coils with no mismatch (`core` bench, `vigiq/core.py`).
The planted fault `layout_ip_port_detour` carries the `ip` port 80 µm up the cell's edge.

The extracted core ran 12 % slower than the schematic, so the tank was first re-centred: a 1.1 nH coil in place of
1.5 nH, bank capacitors and switches 1.4 times larger, and 14 varactor cells a group in place of 10 (note on
the extracted core's frequency). What the extraction moved, at tt:

| Figure | Schematic, 1.5 nH coil | Extracted, 1.5 nH coil | Extracted, re-centred tank |
|---|---|---|---|
| code 0 over the vctrl window | 4.13 to 4.35 GHz | 3.67 to 3.82 GHz | 4.14 to 4.35 GHz |
| code 8 | 3.83 to 4.00 GHz | 3.48 to 3.60 GHz | 3.85 to 4.01 GHz |
| code 15 | 3.63 to 3.77 GHz | 3.34 to 3.44 GHz | 3.66 to 3.79 GHz |
| Kvco over the window at codes 0, 8, 15 | 200, 155, 126 MHz/V | 135, 111, 94 MHz/V | 191, 147, 118 MHz/V |
| tank amplitude at code 8 | 0.90 V | 0.81 V | 0.77 V |
| vctrl load at the lock point | 1.96 pF (tuning bench) | | 2.92 pF (model bench) |
| I/Q error, core bench, no mismatch | 0.061° | 3.61° with the first bus order | 0.067° |
| `vbgn` settled after the enable edge, slow, −40 °C | within 16 ns | | 18.5 ns |

The band rows come from scratch runs of the tuning deck (codes 0, 8 and 15 at 0.36, 0.91 and 1.45 V) on the
netlists named. The vctrl load and the I/Q error of the re-centred tank are from the CI run of commit bf2c862,
the others from `signoff sim` of the benches named. The settling time is the start-up bench's check of the
stack gate nets, which passed at its first read (16 ns) on the schematic, and moved the reads to 24 ns (note
on the start-up reads). The start-up bench saw no reversed
start at tt on the re-centred tank, with the tank at 1.47 V and 1.16 V of differential swing at the reads
(-40 and 125 °C).

After the clock buffers grew, 4.0 GHz was reached only on codes 0 to 3 at tt, so the range was centred again:
the coil went to 1.02 nH and the bank capacitors to 1.1 times their area, with the largest one drawn 0.05 µm
higher to keep its spacing. Every corner and crossing now reaches 3 % beyond 3.9 and 4.1 GHz on the extracted
core (own rows `band_low_margin` and `band_high_margin`), and the rules pick code 5 at tt (`band_code_centre`).
The plan asked for 1.5 % more bank span; the bank grew about 1 %, because with 1.2 times the area the lowest
codes at slow fall under the tuning bench's 0.2 V of swing from its kick (note on the tuning range). Even so,
codes 12 to 15 at slow decay from that kick at the middle tap, which the band search visits first, and that
stays open (`startup_low_band`, design review rows 77 to 80).

## Controller

`vigiq_ctrl` (`rtl/`, synthesisable SystemVerilog, clocked by the reference) raises the bias and waits 32.8 µs
for the stack gate nets, enables the oscillator, waits 512 ns, reads `q_leads` four times and sets `swap` only
when the reads agree. It then releases the divider and calibrates with `cal_hold` high and the pump off: band
search by successive approximation on 1024-cycle fb counts at the middle tap, then the loop gain from 16384-cycle
counts at the middle tap and the outer tap on the lock point's side, with the trim read from a table that `rtl/gen_trim_table.py`
generates from the rules in `model/rules.py`. It closes the loop, asserts `locked` after a 2048-cycle count
within one and 256 cycles without `late`, and recalibrates on loss of lock or when the monitor flags a rail.
A cold start takes 422 µs in the logic bench. The registers, the sequence and every rule are in the note on the controller.

| Port | Direction | Function |
|---|---|---|
| ref_clk, rst_n | in | 125 MHz reference, asynchronous reset |
| fb, late, low, high, q_leads | in | divider output and the chip's flags, each synchronised |
| addr[3:0], wdata[7:0], we, rdata[7:0] | in, out | register bus, 16 × 8 bit |
| band[3:0], trim[4:0], swap | out | band code, pump trim, Q buffer swap |
| en_bias, en_osc, en_rot, en_pump, en_mon, div_rst | out | block enables and the divider reset |
| cal_hold, cal_sel[1:0] | out | vctrl held at the low, middle or high tap |
| locked, cal_fail | out | status |

The logic bench (`benches/logic/run.py`, cocotb on Icarus) closes the loops around `model/plant.py` with the
plant sets in `tests/cases/logic_plants.toml`, and runs a reset test that counts any unknown output.
`tests/test_rtl_synth.py` synthesises the controller with Yosys (`read_slang`) and fails on a latch or an error.

The `flow` bench (`flow/run.sh`, also `make flow`) takes the controller through the stock OpenROAD flow of
`$FLOW_HOME` for sky130hd, with `flow/config.mk` and `flow/constraint.sdc`. The flow repairs at the slow
(ss, 100 °C, 1.60 V) and fast (ff, −40 °C, 1.95 V) Liberty corners together, and the SDC derates every delay
by 5 %. ref_clk is timed at 8 ns and fb at 7 ns, because band search counts fb at code 15, up to 136 MHz. Each
path between the two clocks is bounded by one fb period, and the reset and the four flags from the chip are
not timed into their synchronisers. After the flow, `flow/report.tcl` reads the routed database and the flow's
own parasitics at both corners in OpenSTA, and prints the worst setup and hold slack, the routing DRC count,
the antenna count and the number of unrouted multi-terminal nets. The last is a count of nets without wire,
not a connectivity proof, because the flow's `make lvs` fails as installed. Making timing took two changes
to the count arithmetic (note on the controller's count timing).

## Closed loop

The loop bench (`vigiq/loop.py`, bench `loop`) runs at each corner. It picks the band and trim by the
controller's rules from 16 ns transistor runs of the oscillator with its loads, fits the tuning curve at that
code, and measures the varactor load on vctrl. A full transistor run of the 1.2 µs settling transient would
take about four hours a corner (about 40 ms of CPU a time point), so the specification's two-run form serves:

- the settling run: PFD, pump, filter, bias and monitor as transistors, with the oscillator and divider replaced
  by a behavioural model (`benches/models/vco_divider_behav.spice`) fitted at that corner. It starts with vctrl
  at the fitted lock voltage and fb 0.2 ns early, and gives `lock_error_ps` and `static_offset_ps`;
- the transistor cycles: every block as transistors, started at the fitted lock voltage with fb 0.2 ns early,
  over ten reference cycles after the first fb edge. They give `count_errors`, `wrong_corrections` and
  `power_mw`.

The bench then compares both runs with the model's response to the same step (`model.loop.step_response`) and
prints the larger difference as `step_error_pct`, with each run's figure beside it. The oscillator of the
transistor cycles is still settling from its start (its varactor gate nets relax over about 35 ns), so a third
transistor run of the oscillator and filter alone, with the same start and no pump, measures that drift, and
the model adds it to fb (`model.loop.drift_response`). Independent runs go three at a time
(`LOOP_WORKERS=1` runs them one after the other), and every figure is the same either way.

## Model

The model (`model/`, NumPy and SciPy) is the phase-domain loop with the PFD's sampling, the filter, the vctrl
load and the varactor's bias network, and the noise of every block. The `model` bench measures the blocks at
the corner: the tuning curve at the code that the rules pick, the pump current over the vctrl window at the
trim the rules pick, the filter from an AC fit, the varactors' gate network from an AC run and one settled run
a group, the ISF of the QVCO from 20 charge kicks a tank in one transient
against an unkicked run, and device noise from `.noise` at 32 bias points of the cycle. The jitter is an
estimate from simulated sensitivities and device noise, since ngspice has no periodic noise analysis and its
devices are silent in transient.

![Phase noise by source at tt](doc/plots/phase_noise.png)

![Tuning curves at tt](doc/plots/tuning_curves.png)

## Benches and CPU time

Every bench that feeds a row runs under `signoff`, which supplies the corner, temperature, supply and mismatch
seed. The crossings (slow and cold, fast and hot at low supply, passives against transistors) are corners of
`signoff/crossings.toml`, where the hot divider case is kept as the row `divider_hot`, band search's step from
code 0 to code 15 on the running tank as `divider_band_step` (fast_hot and slow_cold), the stress bench holds
`device_rating`, and the tuning bench holds `band_low_margin`, `band_high_margin` and `crossing_band_overlap`.

| Bench | Runs | Holds | Rows |
|---|---|---|---|
| tuning | `vigiq/tuning.py` | core, coils, bias, four buffers, both receivers | band_low, band_high, band_overlap |
| qvco | `vigiq/qvco.py`, 20 mismatch samples a corner, each at the band and lock voltage that the controller's rules pick on it | as tuning, with div2_cml, div2_tspc and the detector | iq_error, iq_error_stretch, duty_low, duty_high |
| startup | `vigiq/startup.py`, eight kick phases at −40 and 125 °C; kick 0 runs first, and a reversed start there ends the run | as qvco | startup |
| divider | `benches/divider.spice`, 3.3 and 4.75 GHz from 0.4 V a node, 3.3 GHz from 0.12 V a node | bias, receiver, divider, the PFD's fb input | divider |
| band_step | `vigiq/band_step.py`, code 0 to 15 at the middle tap with the divider counting, at fast_hot and slow_cold | as qvco, with the whole divider, the PFD and the filter | divider_band_step |
| pump | `vigiq/pump.py`, the lock point and vdd − 0.45 V, side by side | PFD, pump, filter, bias, monitor, the oscillator for Kvco | spur |
| pump_match | `vigiq/pump_match.py`, trim codes 0, 16 and 31 over 0.3 V to vdd − 0.3 V, and a start from `en` low | pump, bias | pump_match, pump_dummy |
| stress | `vigiq/stress.py`, both bias edges, the enable code's start, codes 0 and 15 at both ends of the vctrl window, both enables falling together, the divider counting from 21 ns, three runs at a time, also at the four crossings | as startup | device_rating |
| model | `python3 -m model` | every block | jitter, bandwidth, phase_margin |
| loop | `vigiq/loop.py` | every block | lock_typical, lock, loop_count, loop_correction, power, model_agreement |
| logic | `benches/logic/run.py` | RTL | logic_bench, logic_reset |
| flow | `flow/run.sh`, no corner, the flow times its own two | RTL | logic_setup, logic_hold, logic_route |

CPU seconds of one core for each bench at each corner, in the CI-like run of commit 124da1f (the commands' own
CPU counts of their ngspice runs; for the divider deck, the start-up bench and the flow, the span of the run
folder's files). The three configurations ran at once, so every bench shared the cores with the others', and
the CPU counts include that sharing. The machine ran about 2.2 times slower than the one of the run of commit
d6451f9, whose figures are in git history. The loop, model, stress and pump benches keep several runs going,
so their wall time is shorter than their CPU time.

| Bench | tt | slow | fast |
|---|---|---|---|
| tuning | 759 | 648 | 820 |
| qvco, 20 samples, calibration and measurement | 3877 (194 a sample) | 2533 (127 a sample) | 3920 (196 a sample) |
| startup, at −40 and 125 °C, wall | about 859, 748 | about 786, 691 | about 980, 721 |
| divider, wall | about 320 | about 317 | about 362 |
| model | 770 | 844 | 1137 |
| pump, the lock point and vdd − 0.45 V side by side | 1530 | 1440 | 1547 |
| pump_match | 173 | 150 | 165 |
| stress, three runs at a time | 881 | 794 | 799 |
| loop, all runs | 1739 | 1556 | 1951 |
| loop: settling run, its first cycles with the probe, transistor cycles, free run | 517, 78, 620, 159 | 448, 60, 555, 146 | 620, 92, 649, 169 |
| loop, wall seconds | 1528 | 1390 | 1557 |
| logic (no corner), wall | about 523 | | |
| flow (no corner), wall | about 1703 | | |
| core (`signoff/qvco_core.toml`), calibration and measurement | 283 | 240 | 304 |
| stress at the crossings (`signoff/crossings.toml`): slow_cold, fast_hot, slow_low_passives, fast_high_passives | 1024, 984, 959, 1055 | | |
| tuning at the crossings, in the same order | 743, 699, 592, 809 | | |

The CI-like run of commit 124da1f took 115.3 minutes from the start of `.ci/run` to its end on eight cores,
with the three configurations at once. `signoff/qvco_core.toml` ended 29 minutes in (rows 1047 s, its planted
fault 648 s) and `signoff/crossings.toml` 39 minutes in (rows 2274 s). The rows of `signoff/vigiq.toml` took
6314 s and its four planted faults 562 s. Against the run of commit 1409824, the qvco bench's 4 ps step took
its 60 samples from 14,679 to 10,330 CPU seconds, the pump's legs written as one line each and the settling
run without its probe took the loop bench from 9,022 to 5,246 and the pump bench from 5,864 to 4,517, and the
pump's planted fault runs the pump_match bench in place of the model bench. The last 13 minutes ran the flow
bench alone, whose detailed route runs on one thread (`FLOW_JOBS` is 1), and it started 77 minutes into the
configuration, after the loop bench, as the locked table orders them. That is under the 120 minutes at which
CI stops, by less than 5, and far over the 45 that the project allows itself (`ci_time`; note on the CI time
on a slower machine).

## Sign-off

The project's sign-off is `signoff`, a tool that this project needs and that is installed on the machine (read
`signoff help`). It runs the benches at the typical, slow and fast corners and holds each figure to the locked
rows of the specification (`signoff/vigiq.limits.toml`, an equal copy of the locked file). Only a last line of
`SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is on the pending list,
`signoff/pending`, which also lists every part of the specification that is not built yet. The locked row of
the drawn core (`signoff/qvco_core.limits.toml`) is judged by `signoff/qvco_core.toml`.

## Set-up

The machine needs ngspice, Icarus Verilog, Yosys (with `read_slang`), Magic, KLayout, Netgen, OpenROAD with
OpenROAD-flow-scripts under `$FLOW_HOME`, `signoff`, GNU make and patch, Python 3 with pip, and the sky130A kit
under `$PDK_ROOT`. From the project root:

```
python3 -m pip install -r requirements.txt && make          # the typical closed loop, about 20 minutes, and its lock plot
python3 -m pip install -r requirements.txt && make check    # tests: pytest, signoff run on each configuration, open items
```

`make` prints each sub-run of the loop bench as it ends and exits non-zero when a loop row is missed that the
pending list does not hold. Plots go to `build/plots/` (`make tuning-plot`, `make phase-noise-plot`), and only
`make plots-refresh` rewrites the pictures under `doc/plots/`. `make check` is the test command that CI runs
(`.ci/run`). Its `signoff` step runs the three configurations at once, since the whole is bound by the cores' CPU time
and one after another each left cores idle while its longest benches ended. It prints `signoff/vigiq.toml` as
it runs and the other two from `build/signoff_crossings.log` and `build/signoff_qvco_core.log` when all have
ended, and fails if any of them fails.
