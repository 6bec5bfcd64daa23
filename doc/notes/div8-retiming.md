# div8: late retiming of q3 at slow and 4.75 GHz

## What we saw

We added the fb duty cycle to the `divider` bench (over the same eight whole periods that it counts). Run by `signoff sim signoff/vigiq.toml divider --corner tt,slow,fast` (schematic), it gave 50.1 to 50.5 % everywhere except slow at 4.75 GHz in, where fb was high for 62.0 % of its period. The crossing slow_low_passives gave 62.0 % too (`signoff sim signoff/crossings.toml divider`). The count was right in both runs, and the PFD only uses the rising edge, so no row saw it.

62.5 % is five of the eight div8 clock periods. A scratch copy of the slow run at 4.75 GHz alone, with the div8 nodes saved, showed why. The three ripple stages put q3's rising edge 696 ps and its falling edge 758 ps after the div8 clock edge that started them, against a clock period of 843 ps. The retiming flip-flop caught the rising edge on the next clock edge, but the falling edge arrived inside its setup time and was caught one clock later. So the rising edge of fb kept its place and the falling edge moved by one clock period.

## Cause

Every device of the flip-flop was minimum size. The output stage drove q up through two 0.84 µm pfets in series and down through one 0.42 µm nfet, into the next stage's clock input and inverter (about 3 µm of gate), and the slave pass gate that feeds it was 0.42 µm. At ss and 125 °C each stage took 220 to 300 ps from clock to q, so three of them nearly used up a 4.75 GHz input's div8 period. q3 rose 147 ps and fell 85 ps ahead of the next clock edge. The setup time of the retiming flip-flop lies between the two, so the rising edge kept less than 62 ps of margin. Under mismatch or supply noise that edge could have moved by a clock period from one cycle to the next, which would read as two wrong periods.

## Fix

We widened only the path from clock to q. The output pfets went to 1.68 µm and the output nfet to 0.84 µm, the slave pass gate to 0.84 µm, and the master's NAND, which drives the slave through that gate, to 0.84 µm pfets over 1.68 µm series nfets. The other devices stay minimum. In the same scratch deck q3 now moves 469 ps (rising) and 536 ps (falling) after the clock edge at slow, and fb runs at 50.7 % duty with every period 8.00 clock periods. At fast (ff, 1.89 V, −40 °C) the edges come 286 and 311 ps after the clock, against 385 and 402 ps before, and the duty is 50.35 %. That leaves the retiming flip-flop's hold time more than enough room. The bench figures with this fix are in the divider figures note.
