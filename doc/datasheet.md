# vigiq datasheet

vigiq is a 4.0 GHz quadrature clock PLL on SKY130 (sky130A) for the half-rate samplers of a group of 8 Gb/s
receive lanes. It multiplies a 125 MHz reference by a fixed 32 and drives four CML clock phases into 100 fF a
side: I (clk0, clk180) clocks the data samplers and Q (clk90, clk270) the edge samplers, with Q lagging I by 90°,
so the clk90 rising edge comes 62.5 ps after the clk0 rising edge. It runs from 1.8 V ±5 % over −40 to 125 °C.

The oscillator is a pulsed-bias quadrature LC VCO with no tail source. Each tank is refilled by three-device
NMOS and PMOS stacks that conduct only when the tank's own opposite node and the other tank's two nodes agree,
so their current pulses land at the tank's peak without a delay chain (Phase and Quadrature Pulsed Bias
LC-CMOS VCO, section 2). A 4-bit MIM bank sets the band and pfet varactors tune within it. A synthesisable
controller, clocked by the reference, brings the PLL up, picks the band, calibrates the loop gain and watches
lock.

## Block diagram

```
ref ─► pfd ─► charge_pump ─► loop_filter ─► vctrl ─► qvco_core + 2 coils ─┬─ I tank ─► clk_buffer 0, 180 ─► clk0, clk180
        ▲  └─ late        ▲ trim[4:0]       └─► vctrl_monitor ─ low, high │            div_input (I) ─► div2_cml ─► div2_tspc ─► div8 ─► fb
        │                 │                 band, cal_hold, cal_sel ─┘    ├─ Q tank ─► clk_buffer 90, 270 (swap) ─► clk90, clk270
        └────────────── fb┘                                               │            div_input (Q) ─► rotation_detect ─► q_leads
                                                          bias ─► vbn, ibias, vbgn, vbgp, vcm
fb, ref, late, low, high, q_leads ─► vigiq_ctrl ─► band, trim, swap, enables, cal_hold, cal_sel, div_rst, locked, cal_fail
```

The divider is a CML ÷2, a TSPC ÷2 and a static ÷8. The loop filter is third order, of kit resistors and MIM
capacitors, with three calibration taps at 4/12, 1/2 and 8/12 of vdd that hold vctrl during calibration.

## Ports

The analog macro (`spice/vigiq.spice`) and the controller (`rtl/vigiq_ctrl.sv`) are wired together at the
chip's top level. The controller's `ref_clk` is the macro's `ref`.

| Port | Direction | Function |
|---|---|---|
| ref | in | 125 MHz reference, CMOS levels |
| clk0p, clk0n, clk180p, clk180n | out | I phases, CML, 100 fF a side |
| clk90p, clk90n, clk270p, clk270n | out | Q phases, CML, 100 fF a side |
| fb | out | divided clock, 125 MHz in lock, to the controller |
| band0 to band3 | in | band code, 0 is the highest band |
| trim0 to trim4 | in | pump current code, 16 is the middle current (240 µA) |
| swap | in | swaps the Q buffers' polarity |
| en_bias, en_osc, en_rot, en_pump, en_mon | in | enables of the bias, oscillator, rotation detector, pump and vctrl monitor |
| cal_hold, cal_sel0, cal_sel1 | in | vctrl held at a tap: low 00, middle 01, high 10 |
| div_rst | in | divider reset |
| q_leads | out | rotation detector, high when Q leads I |
| late | out | UP or DN still high 1 ns after the earlier edge |
| low, high | out | vctrl within 0.4 V of vss or vdd |
| vdd, vss | supply | 1.8 V ±5 % |

| Controller port | Direction | Function |
|---|---|---|
| ref_clk, rst_n | in | reference clock, asynchronous reset |
| fb, late, low, high, q_leads | in | from the macro, each synchronised |
| addr[3:0], wdata[7:0], we | in | register bus, synchronous to ref_clk |
| rdata[7:0] | out | read data, one cycle after the address |
| band[3:0], trim[4:0], swap, en_*, cal_hold, cal_sel[1:0], div_rst | out | to the macro, every one a flop |
| locked, cal_fail | out | status |

## Registers

| Address | Name | Access | Contents |
|---|---|---|---|
| 0x0 | control | read/write | bit 0 run (1 after reset), 1 manual band, 2 manual trim, 3 restart, 4 recalibrate (3 and 4 clear themselves) |
| 0x1 | manual band | read/write | band code used with manual band (8 after reset) |
| 0x2 | manual trim | read/write | trim code used with manual trim (16 after reset) |
| 0x3 | status | read | bit 0 locked, 1 cal_fail, 2 swap, bits 7:5 failure cause |
| 0x4 | band | read | band code on the output |
| 0x5 | trim | read | trim code on the output |
| 0x6 | enable settle | read/write | wait after en_osc, in reference cycles (64) |
| 0x7 | tap settle | read/write | wait after each tap change, in units of 16 cycles (112) |
| 0x8 | residual | read | band search count minus 1024, signed, held to −128 to 127 |
| 0x9 | span | read | count of code 0 minus count of code 15, saturating at 255 |
| 0xA, 0xB | delta | read | loop-gain count difference, low and high byte |
| 0xC, 0xD | lock count | read | last 2048-cycle window count, low and high byte |
| 0xE | sequence | read | bits 3:0 sequencer state, 5:4 failed attempts |
| 0xF | recalibrations | read | recalibrations since the rotation read, saturating at 15 |

Failure causes are 1 dead fb, 2 frozen code, 3 out of range, 4 loop gain, 5 no pull-in and 6 rotation.

## Start-up and calibration

After reset the controller runs the sequence below without any register access. The times are from the logic
bench (RTL in Icarus around the behavioural plant of `model/plant.py`). In the CI run of commit 92d1704 each of
its seven cold starts locked 52822 or 52823 reference cycles (422.6 µs) after reset. The split into steps was
read from an earlier run of the same bench, before each count took one more cycle.

| Step | Time | What happens |
|---|---|---|
| Bias | 32.8 µs | `en_bias` rises and the stack gate nets settle |
| Oscillator and rotation | 0.64 µs | `en_osc` and `en_rot` rise, `q_leads` is read four times, and `swap` is set only when all four reads agree |
| Band search | 67 µs | 1024-cycle fb counts at the middle tap, codes 0 and 15 first, four steps of successive approximation and a check of the neighbour |
| Loop gain | 262 µs and 43 µs of tap waits | 16384-cycle counts at two taps, and the trim read from the count difference |
| Lock | 16.4 µs | pump and monitor on, `locked` after a 2048-cycle window within one count and 256 cycles without `late` |

At the slow corner (ss, 1.71 V, 125 °C) codes 12 to 15 do not oscillate, so band search reads a dead fb at code 15
and the cold start ends in `cal_fail` with cause 1 (open item `startup_low_band`).

Loss of lock (`late` in 4 of 16 cycles, or a window off by two) starts a full recalibration. With `low` or `high`
from the monitor while locked, the band moves one code towards the centre and calibration restarts. The band is
chosen at the temperature and supply of its calibration. Lock is held through a later change only while vctrl
stays inside the monitor's window, and beyond it the outputs are unlocked for a band search and a loop-gain
calibration (table above). Three failed attempts in a row set `cal_fail` and leave the pump off with vctrl at the
middle tap.

## Electrical characteristics

<!-- rows: generated by vigiq/datasheet.py from spec/values.csv; edit the generator, not this part -->

Every figure below is from the CI-like run of commit 124da1f (`signoff run`), at the three corners of the locked rows.
The margin is the distance of the worst value to the limit, negative where the row is missed.

| Row | Limit | Unit | tt | slow | fast | Margin | Source | Status |
|---|---|---|---|---|---|---|---|---|
| band_low | ≤ 3.9 | GHz | 3.651 | 3.587 | 3.638 | 0.249 | transistors, tuning bench, extracted core, other blocks schematic | met |
| band_high | ≥ 4.1 | GHz | 4.297 | 4.319 | 4.276 | 0.176 | transistors, tuning bench, extracted core, other blocks schematic | met |
| band_overlap | ≥ 30 | % | 305.3 | 231 | 339.4 | 201 | transistors, tuning bench, extracted core, other blocks schematic | met |
| iq_error | ≤ 2 | deg | 1.001 | 1.464 | 0.9472 | 0.536 | transistors, qvco bench with 20 mismatch samples, extracted core, other blocks schematic | met |
| iq_error_stretch | ≤ 1 | deg | 1.001 | 1.464 | 0.9472 | -0.464 | transistors, qvco bench with 20 mismatch samples, extracted core, other blocks schematic | stretch, gates nothing |
| duty_low | ≥ 47 | % | 49.78 | 49.62 | 49.84 | 2.62 | transistors, qvco bench with 20 mismatch samples, extracted core, other blocks schematic | met |
| duty_high | ≤ 53 | % | 50.25 | 50.42 | 50.17 | 2.58 | transistors, qvco bench with 20 mismatch samples, extracted core, other blocks schematic | met |
| startup | ≤ 0 |  | 0 | 0 | 0 | 0 | transistors, startup bench, extracted core, other blocks schematic | met |
| divider | ≤ 0 |  | 0 | 0 | 0 | 0 | transistors, divider bench, schematic | met |
| jitter | ≤ 1.5 | ps | 0.4072 | 0.4328 | 0.6454 | 0.855 | model, from block runs at the corner, extracted core, other blocks schematic | met |
| bandwidth | 2.5 to 4 | MHz | 2.878 | 3.135 | 2.794 | 0.294 | model, from block runs at the corner, extracted core, other blocks schematic | met |
| phase_margin | ≥ 55 | deg | 59.86 | 57.23 | 61.33 | 2.23 | model, from block runs at the corner, extracted core, other blocks schematic | met |
| spur | ≤ -42 | dBc | -107.3 | -94.62 | -100.4 | 52.6 | transistors, pump bench, extracted core, other blocks schematic for Kvco | met |
| power | ≤ 36 | mW | 30.16 |  |  | 5.84 | loop bench, ten reference cycles on transistors, extracted core, other blocks schematic | met |
| lock_typical | ≤ 20 | ps | 0.9268 |  |  | 19.1 | loop bench settling run, behavioural oscillator and divider fitted at the corner, extracted core, other blocks schematic | met |
| lock | ≤ 20 | ps | 0.9268 | 0.638 | 3.192 | 16.8 | loop bench settling run, behavioural oscillator and divider fitted at the corner, extracted core, other blocks schematic | met |
| loop_count | ≤ 0 |  | 0 | 0 | 0 | 0 | loop bench, ten reference cycles on transistors, extracted core, other blocks schematic | met |
| loop_correction | ≤ 0 |  | 0 | 0 | 0 | 0 | loop bench, ten reference cycles on transistors, extracted core, other blocks schematic | met |
| model_agreement | ≤ 20 | % | 7.504 | 6.747 | 8.029 | 12 | loop bench, model against both loop runs, extracted core, other blocks schematic | met |
| logic_bench | ≤ 0 |  | 0 |  |  | 0 | RTL, logic bench | met |
| logic_reset | ≤ 0 |  | 0 |  |  | 0 | RTL, logic bench | met |
| logic_setup | ≥ 0 | ns | 0.576 |  |  | 0.576 | OpenROAD flow, slow and fast Liberty | met |
| logic_hold | ≥ 0 | ns | 0.107 |  |  | 0.107 | OpenROAD flow, slow and fast Liberty | met |
| logic_route | ≤ 0 |  | 0 |  |  | 0 | OpenROAD flow, slow and fast Liberty | met |
| core_iq_error | ≤ 0.5 | deg | 0.07254 | 0.07574 | 0.02939 | 0.424 | transistors, core bench without mismatch, extracted core | met |
| device_rating | ≤ 1.95 | V | 1.842 | 1.75 | 1.938 | 0.0116 | transistors, stress bench, extracted core, other blocks schematic | met |
| pump_match | ≤ 1 | % | 0.0499 | 0.0683 | 0.0378 | 0.932 | transistors, pump_match bench, pump and bias schematic | met |
| pump_dummy | ≤ 2 | mV | 0.8457 | 1.707 | 0.6327 | 0.293 | transistors, pump_match bench, pump and bias schematic | met |
| band_low_margin | ≤ 3.783 | GHz | 3.651 | 3.587 | 3.638 | 0.132 | transistors, tuning bench, extracted core, other blocks schematic | met |
| band_high_margin | ≥ 4.223 | GHz | 4.297 | 4.319 | 4.276 | 0.0534 | transistors, tuning bench, extracted core, other blocks schematic | met |
| band_code_centre | ≥ 4 |  | 5 |  |  | 1 | transistors, tuning bench, extracted core, other blocks schematic | met |

### Power by block

Mean over the last two reference cycles of the loop bench's transistor run, in lock, with the four buffers loaded by 100 fF a side. Each block's supply pins are metered in the bench.

| Block | tt (mW) | slow (mW) | fast (mW) |
|---|---|---|---|
| qvco | 7.02 | 6.53 | 6.58 |
| clk_buffer | 13.71 | 10.94 | 17.03 |
| div_input | 3.54 | 2.76 | 4.54 |
| divider | 2.47 | 2.03 | 2.99 |
| charge_pump | 0.79 | 0.65 | 1.01 |
| pfd | 0.17 | 0.16 | 0.18 |
| bias | 2.40 | 0.94 | 6.53 |
| vctrl_monitor | 0.07 | 0.06 | 0.09 |
| loop_filter | 0.00 | 0.00 | 0.00 |
| rotation_detect | 0.00 | 0.00 | 0.00 |
| total, from the supply | 30.16 | 24.06 | 38.95 |

### Controller

The stock OpenROAD flow for sky130hd, slow and fast Liberty with a 5 % derate (flow bench).

| Figure | Value |
|---|---|
| standard cells, without fillers and taps | 2586 |
| cell area (µm²) | 26489 |
| power at the typical Liberty corner, the flow's default activity (mW) | 5.74 |
| setup slack, slow corner (ns) | 0.576 |
| setup slack, fast corner (ns) | 4.828 |
| hold slack, slow corner (ns) | 0.575 |
| hold slack, fast corner (ns) | 0.107 |
| routing DRC violations | 0 |
| antenna violations | 0 |
| signal nets with more than one terminal and no wire | 0 |

<!-- end of generated rows -->

Jitter and phase noise are estimates from simulated sensitivities and device noise. ngspice has no periodic
noise analysis and its devices are silent in transient, so the model bench builds the oscillator's impulse
sensitivity from charge kicks in transient and weights it by `.noise` of the core at 32 bias points of the
cycle, and the other blocks' noise comes from `.noise` at their operating points.

## Plots

![Tuning curves at tt](plots/tuning_curves.png)

![Lock transient at tt](plots/lock_transient.png)

![Phase noise by source at tt](plots/phase_noise.png)

![Drawn QVCO core](plots/qvco_core_layout.png)
