* div2_cml: CML divide-by-2 with CML-to-CMOS converter

* one CML latch, transparent while ckt is high
.subckt div2_cml_latch dp dn qp qn ckt ckh on vt vdd vss

* tail
xcs foot vt vss vss sky130_fd_pr__nfet_01v8 w=40 l=0.5 nf=8 ad=5.8 as=7.25 pd=42.3 ps=52.9 $ 0.4 mA, 20 x the vt diode
xon tail on foot vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=4 ad=2.32 as=3.48 pd=18.3 ps=27.5 $ enable switch, wide so it drops little of the tail headroom

* clock pair
* The tail source makes this a true pair, so the clock steers the current
* instead of only modulating two independent tails.
xckt track ckt tail vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=4 ad=2.9 as=4.35 pd=21.2 ps=31.7 $ low overdrive; wider loses more clock to the coupling than it gains
xckh hold ckh tail vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=4 ad=2.9 as=4.35 pd=21.2 ps=31.7

* input pair
xdp qn dp track vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.2 $ lvt for headroom; 8 um for loop gain at a weak clock
xdn qp dn track vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.2

* regeneration pair
xlp qn qp hold vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.2 $ as the input pair
xln qp qn hold vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.2

* loads
xrp vdd qp vss sky130_fd_pr__res_high_po_1p41 l=5.1 $ 1.5 kohm: 0.6 V swing at 0.4 mA
xrn vdd qn vss sky130_fd_pr__res_high_po_1p41 l=5.1
.ends

* self-biased inverter that slices the AC-coupled latch output
.subckt div2_cml_slicer in out vdd vss
* 100 fF, about five times the inverter gate
xcc in x sky130_fd_pr__cap_mim_m3_1 w=7.07 l=7.07
* 50 kohm keeps the coupling corner near 30 MHz
xrf y x vss sky130_fd_pr__res_xhigh_po_0p35 l=6.8
* 4 um and 2 um inverters: full swing at 2.4 GHz at ss, 1.71 V, -40 C
xp1 y x vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xn1 y x vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xp2 out y vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xn2 out y vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends

.subckt div2_cml ckp ckn out outb vbn rst vdd vss

* tail and clock bias
* 20 uA from vbn turned around by a pmos mirror. vt sets the tails. vb sits a
* clock device's Vgs above a poly drop, so the tail node stays at 0.35 to
* 0.45 V at every corner and the tail source keeps its headroom.
xrs pb vbn vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ copy of the vbn unit
xrpd pb pb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ l=1 for mirror accuracy
xrpt vt pb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xrt vt vt vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ half the vbn density, so the tails need less headroom
xcvt vt vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ holds vt against the tails' drain kicks
xrpm vb pb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xrd vb vb vx vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ a clock device at 0.2 mA, scaled by 10
* The drop is the bias block's resistor type, so it tracks vdd and not the
* resistor corner.
xrx vx vss vss sky130_fd_pr__res_high_po_0p35 l=19 $ 19.9 kohm: 0.36 V at the 18 uA that the mirror delivers
xcvb vb vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10

* clock coupling
* The receiver's output sits near vdd - 0.19 V, too high for the clock pair
* under these latches, so it is AC-coupled and rebiased at vb.
xcp ckp ckip sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ 200 fF, about five times the clock gate
xcn ckn ckin sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xrbp vb ckip vss sky130_fd_pr__res_xhigh_po_0p35 l=6.8 $ 50 kohm: corner near 16 MHz
xrbn vb ckin vss sky130_fd_pr__res_xhigh_po_0p35 l=6.8

* divide-by-2 loop
xmaster sn sp mp mn ckip ckin rstb vt vdd vss div2_cml_latch
xslave mp mn sp sn ckin ckip vdd vt vdd vss div2_cml_latch

* reset
* The loop is inverting and has no static state, so reset turns the master's
* tails off and pulls mp down by 0.35 V. The slave copies mp low and holds it.
xrip rstb rst vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ small inverter, rstb drives one switch
xrin rstb rst vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.15 as=0.15 pd=1.58 ps=1.58
xrst mp rst vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ about 0.25 mA, 0.35 V below mn

* CML to CMOS
* outb has the same converter as out, so both slave outputs carry equal load.
xslp sn outs vdd vss div2_cml_slicer
xsln sp outbs vdd vss div2_cml_slicer
* Each slicer edge couples through the converter's gate-drain capacitance and lifts out
* over vdd at fast while the divider counts, so the slicer outputs and out carry loads
* that slow the edges. Slicers half this size with these loads stopped dividing above
* 4.2 GHz at ss, 1.71 V, -40 C.
xsload outs vss sky130_fd_pr__cap_mim_m3_1 w=2.8 l=2.8 $ about 16 fF
xsbload outbs vss sky130_fd_pr__cap_mim_m3_1 w=2.8 l=2.8
xbp out outs vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ 2:1 inverter for the TSPC clock, its wire and load
xbn out outs vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 nf=1 ad=0.44 as=0.44 pd=3.58 ps=3.58
xbbp outb outbs vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xbbn outb outbs vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 nf=1 ad=0.44 as=0.44 pd=3.58 ps=3.58
* outb drives only its own wire, and with 3 fF there each input edge, coupled through
* the inverter's gate-drain capacitance, lifted it 120 mV over vdd at fast. A load
* like out's still left 65 mV, so outb carries about twice that.
xbload outb vss sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5 $ about 28 fF, twice the TSPC clock input
xoload out vss sky130_fd_pr__cap_mim_m3_1 w=2.3 l=2.3 $ about 12 fF beside the TSPC clock input

* wire estimate
cw_ckip ckip vss 3f
cw_ckin ckin vss 3f
cw_sp sp vss 4f
cw_sn sn vss 4f
cw_mp mp vss 4f
cw_mn mn vss 4f
cw_out out vss 3f
cw_outb outb vss 3f
.ends
