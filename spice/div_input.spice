* div_input: cascoded CML clock receiver
.subckt div_input inp inn outp outn vbn vdd vss

* tail
* 44 um at l=0.5: 1.0 mA, trimmed from 50 um for the drain voltage it runs at
xtail src vbn vss vss sky130_fd_pr__nfet_01v8 w=44 l=0.5 nf=4 ad=6.38 as=9.57 pd=47.2 ps=70.7

* input pair
* lvt 16 um: same current density as the clock buffer pair, so the same tail headroom
xin_p casn inp src vss sky130_fd_pr__nfet_01v8_lvt w=16 l=0.15 nf=4 ad=2.32 as=3.48 pd=17.2 ps=25.7
xin_n casp inn src vss sky130_fd_pr__nfet_01v8_lvt w=16 l=0.15 nf=4 ad=2.32 as=3.48 pd=17.2 ps=25.7

* cascodes
* The cascode gates sit at vdd, so the input drains barely move and the
* Miller charge the tank sees no longer depends on the output load.
xcas_p outn vdd casn vss sky130_fd_pr__nfet_01v8_lvt w=16 l=0.15 nf=4 ad=2.32 as=3.48 pd=17.2 ps=25.7
xcas_n outp vdd casp vss sky130_fd_pr__nfet_01v8_lvt w=16 l=0.15 nf=4 ad=2.32 as=3.48 pd=17.2 ps=25.7

* loads
* 5.73 um wide, 360 ohm: 0.45 V at 4 GHz, common mode vdd - 0.18 V
xload_p vdd outp vss sky130_fd_pr__res_high_po_5p73 l=5.1
xload_n vdd outn vss sky130_fd_pr__res_high_po_5p73 l=5.1

* wire estimates
cw_inp inp vss 4f
cw_inn inn vss 4f
cw_outp outp vss 3f
cw_outn outn vss 3f
cw_src src vss 2f
.ends div_input
