# vigiq_ctrl, the controller

`vigiq_ctrl` (rtl/) runs from the 125 MHz reference and brings the chip from reset to lock. It raises the bias, waits
4096 cycles (32.8 us), enables the oscillator and the rotation detector, waits for the enable edge to settle (the enable-settle
register, 64 cycles or 512 ns against the 200 ns that the stack bias needs), and reads `q_leads` four times, four
cycles apart. The Q swap is set only when all four reads agree. Disagreeing reads are taken again twice, and a third
disagreement ends in `cal_fail`. The detector is then switched off, the divider reset released, and calibration
runs with `cal_hold` high and the pump off. The bias wait covers the pmos gate nets, which `vcm`'s rise
kicks above vdd and `vbgp`'s sink brings back within 17.5 us at worst (ss, 1.71 V, 125 C, scratch run of the bias
block and core). Closing the loop turns on the pump and the vctrl monitor, and `locked`
follows from the lock rules below.

The clock port is `ref_clk`, because `ref` is a SystemVerilog keyword.

## Counting fb

Every calibration and lock figure is a count of fb rising edges over a gate of reference cycles. The gate is
synchronised into the fb domain by two flops and counted there. Its delayed copy comes back through two more flops
as an acknowledge, and once the acknowledge has fallen the fb count is frozen, so we read it as a quasi-static bus.
If the acknowledge never rises during the gate, does not fall within 64 cycles after it, or the count is zero, the
count reports a dead fb. A gated count is within one edge of gate length times f_fb / f_ref.

## Band search

Band search runs at the middle tap after the tap settling wait. Its counts last 1024 cycles (target 1024), so one
count is 3.9 MHz, finer than half the smallest band step of the tuning bench (24 MHz). It counts codes 0 and 15
first and fails as a frozen code when code 0 is not at least 64 counts (250 MHz) above code 15 (the bank spans about
180). Four steps of successive approximation then keep the highest code whose count still reaches 1024 (code 0 is
the fastest band). Last, that code and its neighbour on the target's side are counted again and the nearer one
kept, the lower code on a tie. A final error above 16 counts (62.5 MHz) fails as out of range. Each band change
waits 16 cycles before its count.

For example, the tt plant of the logic bench counts 1100 at code 0, 891 at code 15, and 1030 or 1031 at code 4,
which is kept against code 5 at 1015. The residual (count minus 1024) goes to the register block.

## Loop-gain calibration

The taps sit at 4/12, 1/2 and 8/12 of vdd, so neighbouring taps are vdd/6 apart (0.3 V at 1.8 V). The residual
tells on which side of the middle tap the loop will lock. A residual above zero means that the band runs fast at
the middle tap, so the lock point is below it and the taps are low and mid. Otherwise the taps are mid and high.
Half a 51 MHz band step at 130 MHz/V puts the lock point 0.18 V from the middle tap, which the pair on its side
still brackets. With taps vdd/12 apart and 256-cycle counts it was outside the pair, and near the middle the
residual's sign was a guess.

At each tap we wait for the filter to settle and count over 16384 cycles. The trim is the code whose
`RELATIVE_CURRENT` times the count difference is nearest `TRIM_TARGET` (188), the lower code on a tie. At 240 uA
for code 16 that puts Icp x Kvco at 3.67e4 A Hz/V (152.9 MHz/V at the middle current), the middle of the window of
the 12 kohm, 120 pF filter. The taps and the pump current both scale with vdd, so the rule holds the product at
every supply. The RTL does this with a threshold table (`rtl/vigiq_trim_table.sv`) that `rtl/gen_trim_table.py`
generates from `model/rules.py` and `model/pump_trim.py`. A difference below 32 counts (about 26 MHz/V) fails,
since the oscillator is then not following vctrl.

The tap settling wait is a register in units of 16 cycles. Its default, 112 units or 14.3 us, is five times
(R_tap + R1 + R3) x C1. R_tap is 7.5 kohm of ladder at the middle tap plus an estimated 3.5 kohm of select and hold
switches at slow, and with 12 kohm and 130 ohm into 120 pF that gives 2.8 us. C1 is then within 0.6 % of the tap
step, and vctrl within 0.3 %, since R_tap is about half of the resistance in the path.

## Lock and recalibration

With the loop closed, fb is counted over back-to-back 2048-cycle windows. `locked` rises at the end of a window
within one count of 2048 when `late` has been low for the last 256 cycles. Eight windows without lock count as a
failed attempt. Once locked, `late` in 4 of the last 16 cycles or a window off by two drops `locked` and starts a
full recalibration. When `low` or `high` from the monitor has been high for 16 cycles while locked, the band moves
one code towards the centre (up for `low`, since the band runs fast) and calibration restarts from the neighbour
check at that code, followed by loop-gain calibration. At code 0 with `high`, or code 15 with `low`, no band is left
in that direction and the loop stays locked. Three failed attempts in a row (dead fb, frozen code, out of
range, gain, no pull-in) end in `cal_fail`, with the pump off and vctrl held at the middle tap. A write of the
restart bit starts again from the bias.

## Outputs

| Output | Meaning |
|---|---|
| band[3:0] | capacitor bank code, 0 is the highest band |
| trim[4:0] | pump current code, 16 is the middle current |
| swap | Q buffers swapped, set when Q leads |
| en_bias, en_osc, en_rot | bias, oscillator and rotation detector enables |
| en_pump, en_mon | pump and vctrl monitor enables, high with the loop closed |
| cal_hold, cal_sel[1:0] | vctrl held at a tap: low 00 (4/12 of vdd), mid 01 (1/2), high 10 (8/12) |
| div_rst | divider reset, released after the rotation read |
| locked, cal_fail | lock and calibration failure |

Every output is a flop. The chip flags `late`, `low`, `high` and `q_leads` pass two-flop synchronisers, and the
reset is released through two flops in each domain.

## Registers

The bus is synchronous to `ref_clk`. Address, write data and write enable are taken on a rising edge, and read data
follows one cycle after the address. The reset is released through two flops, so the bus answers from the third
rising edge after `rst_n` rises.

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
| 0x8 | residual | read | band search count minus 1024, signed, held to -128 to 127 |
| 0x9 | span | read | count of code 0 minus count of code 15, saturating at 255 |
| 0xA, 0xB | delta | read | loop-gain count difference, low and high byte |
| 0xC, 0xD | lock count | read | last 2048-cycle window count, low and high byte |
| 0xE | sequence | read | bits 3:0 sequencer state, 5:4 failed attempts |
| 0xF | recalibrations | read | recalibrations since the rotation read, saturating at 15 |

Failure causes are 1 dead fb, 2 frozen code, 3 out of range, 4 loop gain, 5 no pull-in and 6 rotation. With manual
band the code is only counted once at the middle tap, for the residual that picks the taps, and the monitor does
not move it.

## Figures

The logic bench (`signoff sim signoff/vigiq.toml logic`, RTL in Icarus around `model/plant.py`) passes every check
of its 18 cases, and its reset test sees no unknown output. Each of the seven cold starts locked 422.5 us after
reset in the run described here, and 422.6 us (52822 or 52823 cycles) in the CI run of commit 92d1704, once each
count took one more cycle (note on the controller's count timing). Of the first figure, 32.8 us is the bias wait, 67 us the band search, 262 us the two 16384-cycle counts, 43 us the
three tap waits (one before the band search and one before each gain count) and 16.4 us the first lock window.
A dead fb ends in
`cal_fail` after 102 us, a frozen code after 128 us and an out-of-range band after 253 us. A plant that never pulls
in takes 1.55 ms, three full calibrations with eight lock windows each. A 4 ns reference step relocks after
389 us. These times come from the logic bench with the 4096-cycle bias wait; the bench took 188 s of CPU in the
simulations with the earlier 3072-cycle wait.

Every calibrated case checks that the lock point of the plant lies between the two taps that were counted, or
within one band-search count (3.9 MHz) of the middle tap when the pair holds it. The chord is the count
difference read back as MHz/V over vdd/6, against the plant's slope at its lock point.

| Plant set | Kvco | Band | Residual | Lock point from the middle | Count difference | Trim | Chord over slope |
|---|---|---|---|---|---|---|---|
| tt, 1.8 V | 200 MHz/V | 4 | +6 | -0.126 V | 228 | 10 | 0.963 |
| slow, 1.71 V | 86 MHz/V | 5 | -5 | +0.247 V | 93 | 31 | 1.098 |
| fast, 1.89 V | 183 MHz/V | 4 | -2 | +0.044 V | 216 | 12 | 0.922 |
| range_low, 1.71 V | 95 MHz/V | 6 | -6 | +0.284 V | 103 | 30 | 1.161 |
| range_high, 1.89 V | 240 MHz/V | 3 | +5 | -0.083 V | 286 | 5 | 0.937 |
| half_step_above, 1.8 V | 130 MHz/V | 5 | -6 | +0.183 V | 147 | 21 | 1.015 |
| half_step_below, 1.8 V | 130 MHz/V | 4 | +6 | -0.181 V | 149 | 20 | 1.015 |

The worst chord over slope is 1.161, for range_low, whose lock point sits 0.284 V from the middle tap, right at
the high tap (0.285 V at 1.71 V). That figure belongs to the plant's tanh curve (0.6 V wide), which has not been
fitted to the oscillator, so it says how much curvature the taps average over and not what the chip will do.
The slow set ends at trim 31, because its chord (80 MHz/V) lies below the 86 MHz/V at which code 31 meets the
target at 1.71 V.

A generic Yosys synthesis gives 369 flip-flops. Mapped onto sky130_fd_sc_hd at tt (`synth`, `dfflibmap`, `abc`,
no placement or buffering) it is 2099 cells and 19,462 um².
