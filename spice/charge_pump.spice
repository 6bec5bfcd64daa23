* charge_pump: current-steering pump with replica amplifier and 4-bit trim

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

* one 6.25 uA source unit and one sink unit
.subckt charge_pump_unit sp sn vp gp vn gn vdd vss
* source mirror, l=0.5 w=5: about 0.13 V overdrive at 6.25 uA
xpm pa vp vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58
xpc sp gp pa vdd sky130_fd_pr__pfet_01v8 w=5 l=0.25 ad=1.45 as=1.45 pd=10.58 ps=10.58

* sink mirror, l=0.5 w=2: about 0.12 V overdrive at 6.25 uA
xnm na vn vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnc sn gn na vss sky130_fd_pr__nfet_01v8 w=2 l=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends charge_pump_unit

* cascode gates of one leg, switched to the off rail when the leg is off
.subckt charge_pump_select vcp vcn gp gn on onb vdd vss
xpgn vcp on gp vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xpgp vcp onb gp vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xpgoff gp on vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xngn vcn on gn vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xngp vcn onb gn vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xngoff gn onb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
.ends charge_pump_select

.subckt charge_pump up upb dn dnb out ibias trim0 trim1 trim2 trim3 en vdd vss

* local reference, 12.5 uA from ibias
* Both sides are re-mirrored from one local reference so that the pump's own mirrors
* run at 0.13 V overdrive. The ibias device needs 0.35 V, more than the window's top leaves.
xref vn ibias vdd vdd sky130_fd_pr__pfet_01v8 w=2.5 l=1 ad=0.73 as=0.73 pd=5.58 ps=5.58
xnref1 nrefx vn vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnref2 nrefx vn vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnrefc1 vn vcn nrefx vss sky130_fd_pr__nfet_01v8 w=2 l=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnrefc2 vn vcn nrefx vss sky130_fd_pr__nfet_01v8 w=2 l=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58

* copy into the source reference
xncp1 ncpx vn vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xncp2 ncpx vn vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xncpc1 vp vcn ncpx vss sky130_fd_pr__nfet_01v8 w=2 l=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58
xncpc2 vp vcn ncpx vss sky130_fd_pr__nfet_01v8 w=2 l=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpref1 prefx vp vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58
xpref2 prefx vp vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58
xprefc1 vp vcp prefx vdd sky130_fd_pr__pfet_01v8 w=5 l=0.25 ad=1.45 as=1.45 pd=10.58 ps=10.58
xprefc2 vp vcp prefx vdd sky130_fd_pr__pfet_01v8 w=5 l=0.25 ad=1.45 as=1.45 pd=10.58 ps=10.58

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

* legs, 8 units fixed and 1, 2, 4, 8 trimmed
xselb vcp vcn gpb gnb enon enb vdd vss charge_pump_select
xsel0 vcp vcn gp0 gn0 on0 on0b vdd vss charge_pump_select
xsel1 vcp vcn gp1 gn1 on1 on1b vdd vss charge_pump_select
xsel2 vcp vcn gp2 gn2 on2 on2b vdd vss charge_pump_select
xsel3 vcp vcn gp3 gn3 on3 on3b vdd vss charge_pump_select
xub_0 sp sn vp gpb vn gnb vdd vss charge_pump_unit
xub_1 sp sn vp gpb vn gnb vdd vss charge_pump_unit
xub_2 sp sn vp gpb vn gnb vdd vss charge_pump_unit
xub_3 sp sn vp gpb vn gnb vdd vss charge_pump_unit
xub_4 sp sn vp gpb vn gnb vdd vss charge_pump_unit
xub_5 sp sn vp gpb vn gnb vdd vss charge_pump_unit
xub_6 sp sn vp gpb vn gnb vdd vss charge_pump_unit
xub_7 sp sn vp gpb vn gnb vdd vss charge_pump_unit
xu0_0 sp sn vp gp0 vn gn0 vdd vss charge_pump_unit
xu1_0 sp sn vp gp1 vn gn1 vdd vss charge_pump_unit
xu1_1 sp sn vp gp1 vn gn1 vdd vss charge_pump_unit
xu2_0 sp sn vp gp2 vn gn2 vdd vss charge_pump_unit
xu2_1 sp sn vp gp2 vn gn2 vdd vss charge_pump_unit
xu2_2 sp sn vp gp2 vn gn2 vdd vss charge_pump_unit
xu2_3 sp sn vp gp2 vn gn2 vdd vss charge_pump_unit
xu3_0 sp sn vp gp3 vn gn3 vdd vss charge_pump_unit
xu3_1 sp sn vp gp3 vn gn3 vdd vss charge_pump_unit
xu3_2 sp sn vp gp3 vn gn3 vdd vss charge_pump_unit
xu3_3 sp sn vp gp3 vn gn3 vdd vss charge_pump_unit
xu3_4 sp sn vp gp3 vn gn3 vdd vss charge_pump_unit
xu3_5 sp sn vp gp3 vn gn3 vdd vss charge_pump_unit
xu3_6 sp sn vp gp3 vn gn3 vdd vss charge_pump_unit
xu3_7 sp sn vp gp3 vn gn3 vdd vss charge_pump_unit

* steering switches
* wide so that 150 uA drops under 50 mV
xsu out upb sp vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xsud dummy up sp vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xsd out dn sn vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xsdd dummy dnb sn vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58

* replica amplifier, rail-to-rail folded cascode
* both input pairs fold into one cascoded mirror so the input covers 0.35 V to vdd - 0.35 V
xat1 ntail vn vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xat2 ntail vn vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xan1 f1 out ntail vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xan2 f2 dummy ntail vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xapt1 ptail vp vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58
xapt2 ptail vp vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58
xap1 h1 out ptail ptail sky130_fd_pr__pfet_01v8 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
xap2 h2 dummy ptail ptail sky130_fd_pr__pfet_01v8 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58

* folding sources and cascodes
xaf1a f1 vp vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58
xaf1b f1 vp vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58
xaf2a f2 vp vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58
xaf2b f2 vp vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58
xac1 g1 vcp f1 vdd sky130_fd_pr__pfet_01v8 w=5 l=0.25 ad=1.45 as=1.45 pd=10.58 ps=10.58
xac2 dummy vcp f2 vdd sky130_fd_pr__pfet_01v8 w=5 l=0.25 ad=1.45 as=1.45 pd=10.58 ps=10.58
xam1a h1 g1 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xam1b h1 g1 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xam2a h2 g1 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xam2b h2 g1 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xamc1a g1 vcn h1 vss sky130_fd_pr__nfet_01v8 w=2 l=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58
xamc1b g1 vcn h1 vss sky130_fd_pr__nfet_01v8 w=2 l=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58
xamc2a dummy vcn h2 vss sky130_fd_pr__nfet_01v8 w=2 l=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58
xamc2b dummy vcn h2 vss sky130_fd_pr__nfet_01v8 w=2 l=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58

* dummy node hold capacitor, about 1 pF
* The amplifier sources only 12.5 uA, so during an UP-only or DN-only pulse the
* capacitor carries the other current: 100 uA for 1 ns moves the dummy 0.1 V.
xcd dummy vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22

* wire estimates
cw_out out vss 10f
cw_sp sp vss 8f
cw_sn sn vss 8f
cw_dummy dummy vss 5f
cw_vp vp vss 5f
cw_vn vn vss 5f
.ends charge_pump
