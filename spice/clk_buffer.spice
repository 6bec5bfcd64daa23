* clk_buffer: CML clock buffer with polarity select
.subckt clk_buffer inp inn outp outn swap vbn vdd vss

* polarity decode
* Each select gate has its own equal inverter. With one of them driven straight
* from the swap pin, the tail ripple coupled differently in the two states and
* the delay moved by 0.4 ps between them.
xswap_p swapb swap vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xswap_n swapb swap vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xdrv_ap sel_a swap vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdrv_an sel_a swap vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdrv_bp sel_b swapb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdrv_bn sel_b swapb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* tails
* 64 um at l=0.5: 1.5 mA at 1.0 V input common mode, trimmed from 75 um for the drain voltage it runs at
xtail_a tail_a vbn vss vss sky130_fd_pr__nfet_01v8 w=64 l=0.5 nf=8 ad=9.28 as=11.6 pd=82.3 ps=98.6
xtail_b tail_b vbn vss vss sky130_fd_pr__nfet_01v8 w=64 l=0.5 nf=8 ad=9.28 as=11.6 pd=82.3 ps=98.6

* tail select
* Both tail gates stay on vbn and swap opens a drain instead. Switching the
* gates dumped their charge onto vbn, which every CML block shares, and on the
* bench bias vbn fell to 0.06 V and took 13 ns to recover.
* lvt 64 um: about 25 mV at ss and 125 C, taken from the tail headroom
xsel_a src_a sel_a tail_a vss sky130_fd_pr__nfet_01v8_lvt w=64 l=0.15 nf=8 ad=9.28 as=11.6 pd=82.3 ps=98.6
xsel_b src_b sel_b tail_b vss sky130_fd_pr__nfet_01v8_lvt w=64 l=0.15 nf=8 ad=9.28 as=11.6 pd=82.3 ps=98.6

* straight pair
* lvt 24 um: 0.75 mA a side near 0.75 V gate-source, for tail headroom at 0.9 V common mode
xin_ap outn inp src_a vss sky130_fd_pr__nfet_01v8_lvt w=24 l=0.15 nf=4 ad=3.48 as=5.22 pd=25.7 ps=38.6
xin_an outp inn src_a vss sky130_fd_pr__nfet_01v8_lvt w=24 l=0.15 nf=4 ad=3.48 as=5.22 pd=25.7 ps=38.6

* crossed pair
xin_bp outp inp src_b vss sky130_fd_pr__nfet_01v8_lvt w=24 l=0.15 nf=4 ad=3.48 as=5.22 pd=25.7 ps=38.6
xin_bn outn inn src_b vss sky130_fd_pr__nfet_01v8_lvt w=24 l=0.15 nf=4 ad=3.48 as=5.22 pd=25.7 ps=38.6

* loads
* 5.73 um wide: 300 ohm, wide so the contact ends and mismatch stay small
xload_p vdd outp vss sky130_fd_pr__res_high_po_5p73 l=4.05
xload_n vdd outn vss sky130_fd_pr__res_high_po_5p73 l=4.05

* wire estimates
cw_inp inp vss 4f
cw_inn inn vss 4f
cw_outp outp vss 5f
cw_outn outn vss 5f
cw_src_a src_a vss 3f
cw_src_b src_b vss 3f
cw_vbn vbn vss 5f
.ends clk_buffer
