# vigiq_ctrl, the controller

`vigiq_ctrl` (rtl/) runs from the 125 MHz reference and brings the chip from reset to lock. It raises the bias, waits
3072 cycles (24.6 us), enables the oscillator and the rotation detector, waits for the enable edge to settle (the enable-settle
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

Band search runs at the middle tap after the tap settling wait. It counts codes 0 and 15 first (256-cycle counts,
target 256, one count is 15.6 MHz), and fails as a frozen code when code 0 is not at least 16 counts above code 15 (the bank spans about 32).
Four steps of successive approximation then keep the highest code whose count still reaches 256 (code 0 is the
fastest band). Last, that code and its neighbour on the target's side are counted again and the nearer one kept,
the lower code on a tie. A final error above 4 counts fails as out of range. Each band change waits 16 cycles before
its count.

For example, the tt plant of the logic bench counts 275 at code 0, 223 at code 15, and 257 or 258 at code 4, which
is kept against code 5 at 253 or 254. The residual (count minus 256) goes to the register block.

## Loop-gain calibration

The residual tells on which side of the middle tap the loop will lock. A residual above zero means that the band
runs fast at the middle tap, so the lock point is below it and the taps are low and mid. Otherwise the taps are mid
and high. At each tap we wait for the filter to settle and count over 16384 cycles. The trim is the code whose
`RELATIVE_CURRENT` times the count difference is nearest `TRIM_TARGET`, the lower code on a tie. The RTL does this
with a threshold table (`rtl/vigiq_trim_table.sv`) that `rtl/gen_trim_table.py` generates from `model/rules.py` and
`model/pump_trim.py`. A difference below 16 counts (about 26 MHz/V) fails, since the oscillator is then not following
vctrl.

The tap settling wait is a register in units of 16 cycles. Its default, 64 units or 8.2 us, is about five times
(R_tap + R1 + R3) x C1 for the revised filter (6.6 kohm of ladder, 18 kohm and 2 kohm into 60 pF gives 1.6 us).
A wait of 64 reference cycles would be a third of one time constant. C1 would then still be 73 % of the tap step
away, and vctrl about a fifth of it, since R_tap is about a quarter of the resistance in the path.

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
| cal_hold, cal_sel[1:0] | vctrl held at a tap: low 00, mid 01, high 10 |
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
| 0x7 | tap settle | read/write | wait after each tap change, in units of 16 cycles (64) |
| 0x8 | residual | read | band search count minus 256, signed |
| 0x9 | span | read | count of code 0 minus count of code 15 |
| 0xA, 0xB | delta | read | loop-gain count difference, low and high byte |
| 0xC, 0xD | lock count | read | last 2048-cycle window count, low and high byte |
| 0xE | sequence | read | bits 3:0 sequencer state, 5:4 failed attempts |
| 0xF | recalibrations | read | recalibrations since the rotation read, saturating at 15 |

Failure causes are 1 dead fb, 2 frozen code, 3 out of range, 4 loop gain, 5 no pull-in and 6 rotation. With manual
band the code is only counted once at the middle tap, for the residual that picks the taps, and the monitor does
not move it.

## Figures

The logic bench (`signoff sim signoff/vigiq.toml logic --corner tt`, RTL in Icarus around `model/plant.py`, on the
tree that adds the controller) passes every check of its 16 cases, and its reset test sees no unknown output.
Every plant set locks 346.7 us after reset, of which 24.6 us are the bias wait, 262 us the two 16384-cycle counts and 16 us the two tap
waits of the gain calibration. A dead fb ends in `cal_fail` after 57 us, a frozen code after 64 us and an
out-of-range band after 98 us. A plant that never pulls in takes 1.34 ms, three full calibrations with eight lock
windows each. A 4 ns reference step relocks after 321 us. The bench took 137 s of CPU in the simulations.

| Plant set | Kvco | Band | Residual | Count difference | Trim |
|---|---|---|---|---|---|
| tt, 1.8 V | 200 MHz/V | 4 | +1 | 122 | 8 |
| slow, 1.71 V | 86 MHz/V | 5 | -1 | 50 | 30 |
| fast, 1.89 V | 183 MHz/V | 4 | 0 | 115 | 9 |
| range_low, 1.71 V | 95 MHz/V | 6 | -1 | 54 | 28 |
| range_high, 1.89 V | 240 MHz/V | 3 | +1 | 153 | 3 |

A generic Yosys synthesis gives 369 flip-flops. Mapped onto sky130_fd_sc_hd at tt (`synth`, `dfflibmap`, `abc`,
no placement or buffering) it is 2073 cells and 19,400 um².
