* charge_pump: current-steering pump with replica amplifier and 5-bit trim

.subckt charge_pump_inv a y vdd vss
xp y a vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xn y a vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
.ends charge_pump_inv

.subckt charge_pump_nand2 a b y vdd vss
xpa y a vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpb y b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xna y a mid vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnb mid b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends charge_pump_nand2

.subckt charge_pump_nand3 a b c y vdd vss
xpa y a vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpb y b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpc y c vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xna y a mid1 vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xnb mid1 b mid2 vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xnc mid2 c vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
.ends charge_pump_nand3

* one source unit and one sink unit, 7.27 uA at the default widths; n units in parallel
* A leg of n units is one line with n: its kit devices carry mult and m of n, which stand for
* that many devices side by side, each with its own junctions, and draw the kit's mismatch with
* 1/sqrt(mult) of one device's sigma, as the average of that many draws. A drawn pump lays out
* every unit. The reference mirrors and amplifier devices stay one line a device: written the
* same way, they left the loop bench's settling deck without an operating point at fast.
* The bit-4 companions are the same cell at 0.94 of the width and the same current density.
.subckt charge_pump_unit sp sn vp gp vn gn vdd vss wp=7.5 wn=3 n=1
xpm pa vp vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.5 ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58} mult={n} m={n} $ about 0.12 V overdrive
xpc sp gp pa vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.25 ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58} mult={n} m={n}
xnm na vn vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.5 ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58} mult={n} m={n} $ about 0.11 V overdrive
xnc sn gn na vss sky130_fd_pr__nfet_01v8 w={wn} l=0.25 ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58} mult={n} m={n}
.ends charge_pump_unit

* cascode gates of one leg, switched to the off rail when the leg is off
* Minimum-size gates: the trim is static and the gates carry no current, so only the
* leakage of the off pair matters.
.subckt charge_pump_select vcp vcn gp gn on onb vdd vss
xpgn vcp on gp vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xpgp vcp onb gp vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xpgoff gp on vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xngn vcn on gn vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xngp vcn onb gn vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xngoff gn onb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
.ends charge_pump_select

.subckt charge_pump up upb dn dnb out ibias trim0 trim1 trim2 trim3 trim4 en vdd vss

* local reference, two units from ibias
* Both sides are re-mirrored from one local reference so that the pump's own mirrors
* run at 0.12 V overdrive. The ibias device needs 0.35 V, more than the window's top leaves.
xref vn ibias vdd vdd sky130_fd_pr__pfet_01v8 w=2.565 l=1 ad=0.74 as=0.74 pd=5.6 ps=5.6 $ 14.5 uA, two units; the 20 uA 4/1 ibias device copies 12 % strong at this width
xnref1 nrefx vn vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58
xnref2 nrefx vn vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58
xnrefc1 vn vcn nrefx vss sky130_fd_pr__nfet_01v8 w=3 l=0.25 ad=0.87 as=0.87 pd=6.58 ps=6.58
xnrefc2 vn vcn nrefx vss sky130_fd_pr__nfet_01v8 w=3 l=0.25 ad=0.87 as=0.87 pd=6.58 ps=6.58

* copy into the source reference
* The copy and the source diode set every UP unit against the DN units, so they are built
* from eight units a side: 58 uA, four times the local reference, at the units' own density.
xncp1 ncpx vn vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ eight units halve the spread of two
xncp2 ncpx vn vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58
xncp3 ncpx vn vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58
xncp4 ncpx vn vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58
xncp5 ncpx vn vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58
xncp6 ncpx vn vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58
xncp7 ncpx vn vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58
xncp8 ncpx vn vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58
xncpc1 vp vcn ncpx vss sky130_fd_pr__nfet_01v8 w=3 l=0.25 ad=0.87 as=0.87 pd=6.58 ps=6.58
xncpc2 vp vcn ncpx vss sky130_fd_pr__nfet_01v8 w=3 l=0.25 ad=0.87 as=0.87 pd=6.58 ps=6.58
xncpc3 vp vcn ncpx vss sky130_fd_pr__nfet_01v8 w=3 l=0.25 ad=0.87 as=0.87 pd=6.58 ps=6.58
xncpc4 vp vcn ncpx vss sky130_fd_pr__nfet_01v8 w=3 l=0.25 ad=0.87 as=0.87 pd=6.58 ps=6.58
xncpc5 vp vcn ncpx vss sky130_fd_pr__nfet_01v8 w=3 l=0.25 ad=0.87 as=0.87 pd=6.58 ps=6.58
xncpc6 vp vcn ncpx vss sky130_fd_pr__nfet_01v8 w=3 l=0.25 ad=0.87 as=0.87 pd=6.58 ps=6.58
xncpc7 vp vcn ncpx vss sky130_fd_pr__nfet_01v8 w=3 l=0.25 ad=0.87 as=0.87 pd=6.58 ps=6.58
xncpc8 vp vcn ncpx vss sky130_fd_pr__nfet_01v8 w=3 l=0.25 ad=0.87 as=0.87 pd=6.58 ps=6.58
xpref1 prefx vp vdd vdd sky130_fd_pr__pfet_01v8 w=7.5 l=0.5 ad=2.175 as=2.175 pd=15.58 ps=15.58
xpref2 prefx vp vdd vdd sky130_fd_pr__pfet_01v8 w=7.5 l=0.5 ad=2.175 as=2.175 pd=15.58 ps=15.58
xpref3 prefx vp vdd vdd sky130_fd_pr__pfet_01v8 w=7.5 l=0.5 ad=2.175 as=2.175 pd=15.58 ps=15.58
xpref4 prefx vp vdd vdd sky130_fd_pr__pfet_01v8 w=7.5 l=0.5 ad=2.175 as=2.175 pd=15.58 ps=15.58
xpref5 prefx vp vdd vdd sky130_fd_pr__pfet_01v8 w=7.5 l=0.5 ad=2.175 as=2.175 pd=15.58 ps=15.58
xpref6 prefx vp vdd vdd sky130_fd_pr__pfet_01v8 w=7.5 l=0.5 ad=2.175 as=2.175 pd=15.58 ps=15.58
xpref7 prefx vp vdd vdd sky130_fd_pr__pfet_01v8 w=7.5 l=0.5 ad=2.175 as=2.175 pd=15.58 ps=15.58
xpref8 prefx vp vdd vdd sky130_fd_pr__pfet_01v8 w=7.5 l=0.5 ad=2.175 as=2.175 pd=15.58 ps=15.58
xprefc1 vp vcp prefx vdd sky130_fd_pr__pfet_01v8 w=7.5 l=0.25 ad=2.175 as=2.175 pd=15.58 ps=15.58
xprefc2 vp vcp prefx vdd sky130_fd_pr__pfet_01v8 w=7.5 l=0.25 ad=2.175 as=2.175 pd=15.58 ps=15.58
xprefc3 vp vcp prefx vdd sky130_fd_pr__pfet_01v8 w=7.5 l=0.25 ad=2.175 as=2.175 pd=15.58 ps=15.58
xprefc4 vp vcp prefx vdd sky130_fd_pr__pfet_01v8 w=7.5 l=0.25 ad=2.175 as=2.175 pd=15.58 ps=15.58
xprefc5 vp vcp prefx vdd sky130_fd_pr__pfet_01v8 w=7.5 l=0.25 ad=2.175 as=2.175 pd=15.58 ps=15.58
xprefc6 vp vcp prefx vdd sky130_fd_pr__pfet_01v8 w=7.5 l=0.25 ad=2.175 as=2.175 pd=15.58 ps=15.58
xprefc7 vp vcp prefx vdd sky130_fd_pr__pfet_01v8 w=7.5 l=0.25 ad=2.175 as=2.175 pd=15.58 ps=15.58
xprefc8 vp vcp prefx vdd sky130_fd_pr__pfet_01v8 w=7.5 l=0.25 ad=2.175 as=2.175 pd=15.58 ps=15.58

* cascode gate bias
* long diodes put each mirror's drain 0.25 to 0.3 V from its rail
xbn vcn ibias vdd vdd sky130_fd_pr__pfet_01v8 w=1.25 l=1 ad=0.36 as=0.36 pd=3.08 ps=3.08
xbnd vcn vcn vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=1.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
xbp vcp vn vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xbpd vcp vcp vdd vdd sky130_fd_pr__pfet_01v8 w=1.25 l=1 ad=0.36 as=0.36 pd=3.08 ps=3.08

* leg enables
xenb en enb vdd vss charge_pump_inv
xen enb enon vdd vss charge_pump_inv
xt0n trim0 en on0b vdd vss charge_pump_nand2
xt0 on0b on0 vdd vss charge_pump_inv
xt1n trim1 en on1b vdd vss charge_pump_nand2
xt1 on1b on1 vdd vss charge_pump_inv
xt2n trim2 en on2b vdd vss charge_pump_nand2
xt2 on2b on2 vdd vss charge_pump_inv
xt3n trim3 en on3b vdd vss charge_pump_nand2
xt3 on3b on3 vdd vss charge_pump_inv
xt4n trim4 en on4b vdd vss charge_pump_nand2
xt4 on4b on4 vdd vss charge_pump_inv
xc0n trim0 trim4 en onc0b vdd vss charge_pump_nand3
xc0 onc0b onc0 vdd vss charge_pump_inv
xc1n trim1 trim4 en onc1b vdd vss charge_pump_nand3
xc1 onc1b onc1 vdd vss charge_pump_inv
xc2n trim2 trim4 en onc2b vdd vss charge_pump_nand3
xc2 onc2b onc2 vdd vss charge_pump_inv
xc3n trim3 trim4 en onc3b vdd vss charge_pump_nand3
xc3 onc3b onc3 vdd vss charge_pump_inv

* leg selects
xselb vcp vcn gpb gnb enon enb vdd vss charge_pump_select
xsel0 vcp vcn gp0 gn0 on0 on0b vdd vss charge_pump_select
xsel1 vcp vcn gp1 gn1 on1 on1b vdd vss charge_pump_select
xsel2 vcp vcn gp2 gn2 on2 on2b vdd vss charge_pump_select
xsel3 vcp vcn gp3 gn3 on3 on3b vdd vss charge_pump_select
xselcb vcp vcn gpcb gncb on4 on4b vdd vss charge_pump_select
xselc0 vcp vcn gpc0 gnc0 onc0 onc0b vdd vss charge_pump_select
xselc1 vcp vcn gpc1 gnc1 onc1 onc1b vdd vss charge_pump_select
xselc2 vcp vcn gpc2 gnc2 onc2 onc2b vdd vss charge_pump_select
xselc3 vcp vcn gpc3 gnc3 onc3 onc3b vdd vss charge_pump_select

* legs, 17 units fixed and 1, 2, 4, 8 trimmed
xub sp sn vp gpb vn gnb vdd vss charge_pump_unit n=17
xu0 sp sn vp gp0 vn gn0 vdd vss charge_pump_unit n=1
xu1 sp sn vp gp1 vn gn1 vdd vss charge_pump_unit n=2
xu2 sp sn vp gp2 vn gn2 vdd vss charge_pump_unit n=4
xu3 sp sn vp gp3 vn gn3 vdd vss charge_pump_unit n=8

* bit-4 companions, 0.94 of each leg above
* With bit 4 set the current is 1.94 x (17 + f) units, so the step from code 15 to 16 is 3 %.
xcb sp sn vp gpcb vn gncb vdd vss charge_pump_unit wp=7.05 wn=2.82 n=17
xc0 sp sn vp gpc0 vn gnc0 vdd vss charge_pump_unit wp=7.05 wn=2.82 n=1
xc1 sp sn vp gpc1 vn gnc1 vdd vss charge_pump_unit wp=7.05 wn=2.82 n=2
xc2 sp sn vp gpc2 vn gnc2 vdd vss charge_pump_unit wp=7.05 wn=2.82 n=4
xc3 sp sn vp gpc3 vn gnc3 vdd vss charge_pump_unit wp=7.05 wn=2.82 n=8

* steering switches
* The top code carries 450 uA; at the middle code of 240 uA each switch drops under 40 mV.
xsu out upb sp vdd sky130_fd_pr__pfet_01v8 w=18 l=0.15 ad=5.22 as=5.22 pd=36.58 ps=36.58
xsud dummy up sp vdd sky130_fd_pr__pfet_01v8 w=18 l=0.15 ad=5.22 as=5.22 pd=36.58 ps=36.58
xsd out dn sn vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xsdd dummy dnb sn vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58

* replica amplifier, rail-to-rail folded cascode
* both input pairs fold into one cascoded mirror so the input covers 0.35 V to vdd - 0.35 V
* Until the matching loop below has settled, the dummy takes the difference of the UP and
* DN currents, up to 5 % of the pump current (22 uA at code 31), so each tail and fold is
* eight 4.85 uA devices, about 39 uA.
xat_0 ntail vn vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 39 uA of tail
xat_1 ntail vn vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xat_2 ntail vn vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xat_3 ntail vn vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xat_4 ntail vn vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xat_5 ntail vn vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xat_6 ntail vn vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xat_7 ntail vn vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xan1 f1 out ntail vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ weak inversion, lvt keeps the tail in saturation at 0.35 V input
xan2 f2 dummy ntail vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
xapt_0 ptail vp vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ 39 uA of tail
xapt_1 ptail vp vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58
xapt_2 ptail vp vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58
xapt_3 ptail vp vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58
xapt_4 ptail vp vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58
xapt_5 ptail vp vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58
xapt_6 ptail vp vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58
xapt_7 ptail vp vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58
xap1 h1 out ptail ptail sky130_fd_pr__pfet_01v8 w=40 l=0.5 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ wide so the pair works down to 0.35 V of headroom under the tail
xap2 h2 dummy ptail ptail sky130_fd_pr__pfet_01v8 w=40 l=0.5 ad=11.6 as=11.6 pd=80.58 ps=80.58

* folding sources and cascodes
* each fold carries the lvt pair's half tail plus the mirror's share
xaf1_0 f1 vp vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ twice a tail device's length and width, for half its offset
xaf1_1 f1 vp vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xaf1_2 f1 vp vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xaf1_3 f1 vp vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xaf1_4 f1 vp vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xaf1_5 f1 vp vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xaf1_6 f1 vp vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xaf1_7 f1 vp vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xaf2_0 f2 vp vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xaf2_1 f2 vp vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xaf2_2 f2 vp vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xaf2_3 f2 vp vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xaf2_4 f2 vp vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xaf2_5 f2 vp vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xaf2_6 f2 vp vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xaf2_7 f2 vp vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xac1_0 g1 vcp f1 vdd sky130_fd_pr__pfet_01v8 w=5 l=0.25 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ one a side, so f2 stands high enough to keep xac2 in saturation at vdd - 0.35 V
xac2_0 drive vcp f2 vdd sky130_fd_pr__pfet_01v8 w=5 l=0.25 ad=1.45 as=1.45 pd=10.58 ps=10.58
xam1_0 h1 g1 vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ twice the tail devices' length, which keeps the dummy's offset small and h1, h2 in saturation
xam1_1 h1 g1 vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xam1_2 h1 g1 vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xam1_3 h1 g1 vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xam1_4 h1 g1 vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xam1_5 h1 g1 vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xam1_6 h1 g1 vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xam1_7 h1 g1 vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xam2_0 h2 g1 vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xam2_1 h2 g1 vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xam2_2 h2 g1 vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xam2_3 h2 g1 vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xam2_4 h2 g1 vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xam2_5 h2 g1 vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xam2_6 h2 g1 vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xam2_7 h2 g1 vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xamc1_0 g1 vcn h1 vss sky130_fd_pr__nfet_01v8 w=2 l=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ four a side, so h2 stands low enough to keep xamc2 in saturation at 0.35 V
xamc1_1 g1 vcn h1 vss sky130_fd_pr__nfet_01v8 w=2 l=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58
xamc1_2 g1 vcn h1 vss sky130_fd_pr__nfet_01v8 w=2 l=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58
xamc1_3 g1 vcn h1 vss sky130_fd_pr__nfet_01v8 w=2 l=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58
xamc2_0 drive vcn h2 vss sky130_fd_pr__nfet_01v8 w=2 l=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58
xamc2_1 drive vcn h2 vss sky130_fd_pr__nfet_01v8 w=2 l=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58
xamc2_2 drive vcn h2 vss sky130_fd_pr__nfet_01v8 w=2 l=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58
xamc2_3 drive vcn h2 vss sky130_fd_pr__nfet_01v8 w=2 l=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58

* follower current sense
* The follower drives the dummy through this resistor, so the drop across it is the UP and
* DN difference that the follower carries. Comparing dummy with out instead left the
* follower's own offset times its 0.4 mS in the difference, 0.55 % rms at code 0 from
* the lvt pair alone, and that pair's gates sit on out and must stay small.
xsense drive dummy vss sky130_fd_pr__res_high_po_0p35 l=9 $ about 10 kohm: 1 mV of integrator offset leaves 0.1 uA, and 22 uA of start-up difference drops 0.22 V

* matching loop
* This slow integrator nulls the follower's current: it compares dummy with drive and sets a
* sink on sn against a fixed source of about 65 uA, so DN can move 65 uA either way, which
* holds the UP and DN spread of the kit's mismatch at 3 sigma and code 31.
* Its two input pairs fold into one cascoded mirror, as in the replica amplifier, so that
* the input covers 0.35 V to vdd - 0.35 V while match sits near 0.65 V. A single lvt pair
* loaded by a pfet diode went into triode in the top 0.25 V of the monitor's window.
* The pairs, folds and mirror are long and large for a low offset.
xmt_rin drive drive_slow vss sky130_fd_pr__res_high_po_0p35 l=30 $ about 33 kohm, so the pairs' 0.5 pF of gate stays off drive, where with xsense it would put a pole near the follower's bandwidth; at 100 kohm the start rang
xmt_tail mtail vn vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 2.4 uA of tail; at 1.2 uA the loop lagged the bench's ramp by 1.1 mV at slow
xmt_in1 mf1 dummy mtail vss sky130_fd_pr__nfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 1.4 mV of sigma a device
xmt_in2 mf2 drive_slow mtail vss sky130_fd_pr__nfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmt_ptail mptail vp vdd vdd sky130_fd_pr__pfet_01v8 w=2.5 l=0.5 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ 2.4 uA of tail
xmt_pin1 mh1 dummy mptail mptail sky130_fd_pr__pfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ body on the tail for headroom at the window's bottom
xmt_pin2 mh2 drive_slow mptail mptail sky130_fd_pr__pfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
xmt_fold1 mf1 vp vdd vdd sky130_fd_pr__pfet_01v8 w=60 l=4 ad=17.4 as=17.4 pd=120.58 ps=120.58 $ long and large for low flicker and offset, 2.5 to 3.4 uA
xmt_fold2 mf2 vp vdd vdd sky130_fd_pr__pfet_01v8 w=60 l=4 ad=17.4 as=17.4 pd=120.58 ps=120.58
xmt_pc1 mg vcp mf1 vdd sky130_fd_pr__pfet_01v8 w=2.5 l=0.25 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ source units' cascode density
xmt_pc2 match vcp mf2 vdd sky130_fd_pr__pfet_01v8 w=2.5 l=0.25 ad=0.725 as=0.725 pd=5.58 ps=5.58
xmt_nm1 mh1 mg vss vss sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ about 0.2 V of overdrive, so its share of the offset is small
xmt_nm2 mh2 mg vss vss sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmt_nc1 mg vcn mh1 vss sky130_fd_pr__nfet_01v8 w=2 l=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmt_nc2 match vcn mh2 vss sky130_fd_pr__nfet_01v8 w=2 l=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmt_cap match vss sky130_fd_pr__cap_mim_m3_1 w=50 l=50 $ 5.1 pF, for the wider sink's gain
xmt_sink sn match vss vss sky130_fd_pr__nfet_01v8 w=52 l=1 ad=15.08 as=15.08 pd=104.58 ps=104.58 $ 65 uA near 0.15 V of overdrive
xmt_src sn vp vdd vdd sky130_fd_pr__pfet_01v8 w=67.5 l=0.5 ad=19.58 as=19.58 pd=135.58 ps=135.58 $ nine source units, 65 uA
* While the pump is disabled match is held on vn, where the sink (52/1 against the 3/0.5
* reference) takes about the source's 65 uA. Parked at vss instead, the loop started from
* the whole source current off and, with mismatch, took up to 5 us to slew back at a small error.
xmt_off match enb vn vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ preset switch, only a few uA through it

* dummy node hold capacitor, about 1.5 pF
* The amplifier sources only about 10 uA, so during an UP-only or DN-only pulse the
* capacitor carries the other current: 240 uA for 1 ns moves the dummy 0.16 V.
xcd dummy vss sky130_fd_pr__cap_mim_m3_1 w=27 l=27

* wire estimates
cw_out out vss 10f
cw_sp sp vss 12f
cw_sn sn vss 12f
cw_dummy dummy vss 5f
cw_match match vss 5f
cw_drive drive vss 5f
cw_drive_slow drive_slow vss 3f
cw_mg mg vss 3f
cw_vp vp vss 8f
cw_vn vn vss 8f
.ends charge_pump
