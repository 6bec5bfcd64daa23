# Logic bench: reading registers straight after reset

The first `register_controls` case read the control register as 0x00 instead of 0x01 (run is set by reset), while
the other defaults read correctly (`python3 benches/logic/run.py register_controls`). The case read the register in
the first cycle after `rst_n` rose. The controller releases its reset through two flops, so the register block was
still held in reset on that edge and `rdata` kept its reset value of zero.

The case now waits two cycles after `rst_n` before the first access, and every default reads as set. A bus master
must do the same, which the controller note states with the register map.
