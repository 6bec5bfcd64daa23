* two levels of subcircuits around kit devices, for the rating tests
.subckt leaf a b g vdd vss
xm a g b vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ switch
xr a mid vss sky130_fd_pr__res_high_po_0p35 l=10
xc mid vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5
c_wire mid vss 5f
.ends leaf

.subckt pair x y en vdd vss
xleft x inner en vdd vss leaf
xright inner y en vdd vss leaf
.ends pair
