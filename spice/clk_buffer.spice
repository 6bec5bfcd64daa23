* clk_buffer: CML clock buffer with polarity select
.subckt clk_buffer inp inn outp outn swap vbn vdd vss

* polarity decode
* Each select gate has its own equal inverter. With one of them driven straight
* from the swap pin, the tail ripple coupled differently in the two states and
* the delay moved by 0.4 ps between them.
xswap_p swapb swap vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum logic, drives two small gates
xswap_n swapb swap vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ half the pfet, for a middle threshold
xdrv_ap sel_a swap vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ holds the 64 um switch gate against tail ripple
xdrv_an sel_a swap vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ half the pfet
xdrv_bp sel_b swapb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdrv_bn sel_b swapb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* Each select gate has a cap to vss. The live switch's gate couples to the tail, which
* ripples at twice the clock frequency, and the driver alone is too weak to hold it there.
* Without the caps the gate rose 0.14 V over vdd at the start-up overshoot at fast.
* The two caps are equal, so the swap states stay alike.
xbyp_a sel_a vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20 $ about 0.8 pF, six times the switch gate
xbyp_b sel_b vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20

* local tail reference
* vbn sets 20 uA per um at l=0.5, which needs about 0.28 V of drain at ss and -40 C
* where the tank common mode leaves only 0.2 V. We copy the unit current and mirror
* it into a diode at a quarter of that density, so the tail saturates near 0.15 V.
* The tail and its diode are at l=1, because at l=0.5 the tail still lost 7 % of its
* current at 0.22 V of drain against 0.5 V, from its low output resistance.
* The sink's own draw was the largest share of the I/Q budget at tt and fast (0.42 degree a
* pair at fast with one unit device), so it takes four units and the mirror divides by four.
xref_sink ref_p vbn vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=4 ad=0.58 as=0.87 pd=5.16 ps=7.74 $ four vbn unit devices: 80 uA, half the sigma of one
xref_pdio ref_p ref_p vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=1 nf=4 ad=2.32 as=3.48 pd=17.2 ps=25.7 $ four of the bias block's ibias devices
xref_pout vtail ref_p vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ a quarter of ref_pdio: 20 uA
xref_ndio vtail vtail vss vss sky130_fd_pr__nfet_01v8 w=8 l=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 2.5 uA per um at l=1, the tail's density

* tail, shared by both pairs
xtail tail vtail vss vss sky130_fd_pr__nfet_01v8 w=768 l=1 nf=64 ad=111 as=116 pd=787 ps=820 $ 96 x the reference diode: 1.9 mA, so the loads can be 0.75 of 300 ohm

* tail select
* The tail gate stays on its reference and swap opens a drain instead. Switching
* tail gates dumped their charge onto the shared bias, which then took 13 ns to recover.
xsel_a src_a sel_a tail vss sky130_fd_pr__nfet_01v8_lvt w=84 l=0.15 nf=12 ad=12.2 as=14.2 pd=87.5 ps=102 $ about 25 mV at 1.9 mA, ss and 125 C
xsel_b src_b sel_b tail vss sky130_fd_pr__nfet_01v8_lvt w=84 l=0.15 nf=12 ad=12.2 as=14.2 pd=87.5 ps=102

* straight pair
* The pair's threshold mismatch sets most of the I/Q error, about 0.15 degree a mV at slow.
* Four times the gate area of 24/0.15 halves its sigma, at the same W/L. Longer rather
* than wider keeps the overlap, and so the load on the tank, down.
xin_ap outn inp src_a vss sky130_fd_pr__nfet_01v8_lvt w=48 l=0.3 nf=8 ad=6.96 as=8.7 pd=50.3 ps=62.9 $ 1.4 mV sigma against 2.9 mV at 24/0.15
xin_an outp inn src_a vss sky130_fd_pr__nfet_01v8_lvt w=48 l=0.3 nf=8 ad=6.96 as=8.7 pd=50.3 ps=62.9

* crossed pair
xin_bp outp inp src_b vss sky130_fd_pr__nfet_01v8_lvt w=48 l=0.3 nf=8 ad=6.96 as=8.7 pd=50.3 ps=62.9
xin_bn outn inn src_b vss sky130_fd_pr__nfet_01v8_lvt w=48 l=0.3 nf=8 ad=6.96 as=8.7 pd=50.3 ps=62.9

* loads, three in parallel a side
* The contact heads carry most of a single resistor's mismatch (1.7 of 2.1 ohm at slow).
* Three branches of three times the resistance cut the heads' share by five and the
* body's by three.
xload_p_0 vdd outp vss sky130_fd_pr__res_high_po_5p73 l=10.69 $ 680 ohm a branch, 226 ohm a side at tt
xload_p_1 vdd outp vss sky130_fd_pr__res_high_po_5p73 l=10.69
xload_p_2 vdd outp vss sky130_fd_pr__res_high_po_5p73 l=10.69
xload_n_0 vdd outn vss sky130_fd_pr__res_high_po_5p73 l=10.69
xload_n_1 vdd outn vss sky130_fd_pr__res_high_po_5p73 l=10.69
xload_n_2 vdd outn vss sky130_fd_pr__res_high_po_5p73 l=10.69

* wire estimates
cw_inp inp vss 4f
cw_inn inn vss 4f
cw_outp outp vss 5f
cw_outn outn vss 5f
cw_src_a src_a vss 3f
cw_src_b src_b vss 3f
cw_tail tail vss 4f
cw_vbn vbn vss 5f
.ends clk_buffer
