* div2_tspc: true single-phase clock divide-by-2

.subckt div2_tspc clk out outb rst vdd vss

* reset release delay
* While div2_cml is held its AC-coupled converter drifts to mid-rail, and a
* TSPC stage clocked at mid-rail loses its state. So we hold this stage about
* 1.3 ns longer, until the clock is full swing again.
* 100 kohm with 10 fF
xrd rst rslow vss sky130_fd_pr__res_xhigh_po_0p35 l=13.6
xcd rslow vss sky130_fd_pr__cap_mim_m3_1 w=2.3 l=2.3
xdp1 rn rslow vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum, squares up the slow RC edge
xdn1 rn rslow vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xdp2 rstd rn vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ twice the pfet for even edges on the two reset gates
xdn2 rstd rn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42

* first stage, x is the inverse of z while clk is low
* 1.5 um pfets in series against a 0.6 um nfet to even out the edges
xp1 a z vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 nf=1 ad=0.44 as=0.44 pd=3.58 ps=3.58
xp2 x clk a vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 nf=1 ad=0.44 as=0.44 pd=3.58 ps=3.58
xn1 x z vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 nf=1 ad=0.17 as=0.17 pd=1.78 ps=1.78

* second stage, precharged while clk is low
* The reset pfet in the precharge path stops reset fighting the precharge.
* It is 2 um so the precharge hardly slows, and the pull-down is minimum
* because it only holds y.
xpr b rstd vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xp3 y clk b vdd sky130_fd_pr__pfet_01v8 w=1.2 l=0.15 nf=1 ad=0.35 as=0.35 pd=3.0 ps=3.0
xn2 y x c vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xn3 c clk vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnr y rstd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42

* third stage, z is the inverted output
* 1.5 um and 1 um: z drives the output inverter and the first stage
xp4 z y vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 nf=1 ad=0.44 as=0.44 pd=3.58 ps=3.58
xn4 z y e vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xn5 e clk vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* outputs
* out drives the div8 clock, outb only its own wire
xop out z vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 nf=1 ad=0.44 as=0.44 pd=3.58 ps=3.58
xon out z vss vss sky130_fd_pr__nfet_01v8 w=0.75 l=0.15 nf=1 ad=0.22 as=0.22 pd=2.08 ps=2.08
xobp outb out vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
xobn outb out vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42

* wire estimate
cw_clk clk vss 2f
cw_out out vss 3f
.ends
