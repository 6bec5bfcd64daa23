* div_input: cascoded CML clock receiver
.subckt div_input inp inn outp outn vbn vdd vss

* local tail reference
* As in clk_buffer, the tail runs at a quarter of the vbn density and at l=1, so that
* it keeps its current at the lowest tank common mode (ss, -40 C).
xref_sink ref_p vbn vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ copy of the vbn unit device: 20 uA
xref_pdio ref_p ref_p vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ same as the bias block's ibias devices
xref_pout vtail ref_p vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 1 : 1 with ref_pdio
xref_ndio vtail vtail vss vss sky130_fd_pr__nfet_01v8 w=8 l=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 2.5 uA per um at l=1, the tail's density

* tail
xtail src vtail vss vss sky130_fd_pr__nfet_01v8 w=400 l=1 nf=40 ad=58 as=60.9 pd=412 ps=432 $ 50 x the reference diode: 1.0 mA

* input pair
xin_p casn inp src vss sky130_fd_pr__nfet_01v8_lvt w=24 l=0.15 nf=4 ad=3.48 as=5.22 pd=25.7 ps=38.6 $ 24 um: the cascodes hold the drains near 0.95 V, where a narrower pair left the tail under 0.12 V at ss and -40 C
xin_n casp inn src vss sky130_fd_pr__nfet_01v8_lvt w=24 l=0.15 nf=4 ad=3.48 as=5.22 pd=25.7 ps=38.6

* cascodes
* The cascode gates sit at vdd, so the input drains barely move and the
* Miller charge the tank sees no longer depends on the output load.
xcas_p outn vdd casn vss sky130_fd_pr__nfet_01v8_lvt w=16 l=0.15 nf=4 ad=2.32 as=3.48 pd=17.2 ps=25.7 $ 16 um: the pair drains sit near vdd - 0.8 V
xcas_n outp vdd casp vss sky130_fd_pr__nfet_01v8_lvt w=16 l=0.15 nf=4 ad=2.32 as=3.48 pd=17.2 ps=25.7

* loads
xload_p vdd outp vss sky130_fd_pr__res_high_po_5p73 l=5.1 $ 360 ohm: 0.45 V at 4 GHz, common mode vdd - 0.18 V
xload_n vdd outn vss sky130_fd_pr__res_high_po_5p73 l=5.1

* wire estimates
cw_inp inp vss 4f
cw_inn inn vss 4f
cw_outp outp vss 3f
cw_outn outn vss 3f
cw_src src vss 2f
cw_vbn vbn vss 5f
.ends div_input
