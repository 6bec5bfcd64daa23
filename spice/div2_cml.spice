* div2_cml: CML divide-by-2 with CML-to-CMOS converter

* one CML latch, transparent while ckt is high
.subckt div2_cml_latch dp dn qp qn ckt ckh on vdd vss
* The clock devices are the tails. Their gates carry the AC-coupled clock on
* a replica bias, so only two devices stack under the loads.
xon tail on vss vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=4 ad=2.32 as=3.48 pd=18.3 ps=27.5

* clock pair, 10 um: 0.4 mA each at the replica bias
xckt track ckt tail vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=2 ad=1.45 as=2.9 pd=11.2 ps=17.2
xckh hold ckh tail vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=2 ad=1.45 as=2.9 pd=11.2 ps=17.2

* input pair
xdp qn dp track vss sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xdn qp dn track vss sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58

* regeneration pair
xlp qn qp hold vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xln qp qn hold vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* loads, 1.29 kohm: loop gain about 2 at slow and hot
xrp vdd qp vss sky130_fd_pr__res_high_po_1p41 l=4.4
xrn vdd qn vss sky130_fd_pr__res_high_po_1p41 l=4.4
.ends

* self-biased inverter that slices the AC-coupled latch output
* 2 um and 1 um inverters: full swing at 2.35 GHz at the slow corner
.subckt div2_cml_slicer in out vdd vss
* 50 fF, about five times the inverter gate
xcc in x sky130_fd_pr__cap_mim_m3_1 w=5 l=5
* 50 kohm keeps the coupling corner near 60 MHz
xrf y x vss sky130_fd_pr__res_xhigh_po_0p35 l=6.8
xp1 y x vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xn1 y x vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp2 out y vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xn2 out y vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends

.subckt div2_cml ckp ckn out outb vbn rst vdd vss

* clock buffer
* A clock pair strong enough for the latches would load the tank side too
* much, so 8 um followers take the receiver's output. Their gate load is
* mostly bootstrapped.
xfp vdd ckp fop vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=9.2 ps=16.6
xfn vdd ckn fon vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=9.2 ps=16.6
* 10 um at l=0.5: 0.2 mA each, follower pole near 10 GHz
xsp fop vbn vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.5 nf=2 ad=1.45 as=2.9 pd=11.2 ps=17.2
xsn fon vbn vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.5 nf=2 ad=1.45 as=2.9 pd=11.2 ps=17.2

* replica bias for the clock pairs
* 20 uA from vbn, turned around by a pmos mirror into a 0.5 um diode that
* matches the 10 um clock devices, so each sits at 0.4 mA without clock.
xrs pb vbn vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrpd pb pb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xrpm vb pb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xrd vb vb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.15 as=0.15 pd=1.58 ps=1.58
xcvb vb vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10

* clock coupling
* 150 fF against about 30 fF of gate, 50 kohm: corner near 20 MHz
xcp fop ckip sky130_fd_pr__cap_mim_m3_1 w=8.7 l=8.7
xcn fon ckin sky130_fd_pr__cap_mim_m3_1 w=8.7 l=8.7
xrbp vb ckip vss sky130_fd_pr__res_xhigh_po_0p35 l=6.8
xrbn vb ckin vss sky130_fd_pr__res_xhigh_po_0p35 l=6.8

* divide-by-2 loop
xmaster sn sp mp mn ckip ckin rstb vdd vss div2_cml_latch
xslave mp mn sp sn ckin ckip vdd vdd vss div2_cml_latch

* reset
* The loop is inverting and has no static state, so reset turns the master's
* tails off and pulls mp down by 0.3 V. The slave copies mp low and holds it.
xrip rstb rst vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrin rstb rst vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.15 as=0.15 pd=1.58 ps=1.58
* 1 um at l=0.5: about 0.25 mA, 0.3 V below mn
xrst mp rst vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* CML to CMOS
* outb has the same converter as out, so both slave outputs carry equal load.
xslp sn outs vdd vss div2_cml_slicer
xsln sp outbs vdd vss div2_cml_slicer
xbp out outs vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xbn out outs vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbbp outb outbs vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xbbn outb outbs vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* wire estimate
cw_fop fop vss 3f
cw_fon fon vss 3f
cw_ckip ckip vss 3f
cw_ckin ckin vss 3f
cw_sp sp vss 4f
cw_sn sn vss 4f
cw_mp mp vss 4f
cw_mn mn vss 4f
cw_out out vss 3f
cw_outb outb vss 3f
.ends
