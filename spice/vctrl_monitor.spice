* vctrl window monitor

* inverter
.subckt vctrl_monitor_inv a y vdd vss
xmp y a vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmn y a vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
.ends vctrl_monitor_inv

* two-input nand
.subckt vctrl_monitor_nand2 a b y vdd vss
xmpa y a vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmpb y b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmna y a mid vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmnb mid b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends vctrl_monitor_nand2

* two-input nor
.subckt vctrl_monitor_nor2 a b y vdd vss
xmpa mid a vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmpb y b mid vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmna y a vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmnb y b vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
.ends vctrl_monitor_nor2

* transmission gate
.subckt vctrl_monitor_tg a b on onb vdd vss
xmn a on b vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmp a onb b vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends vctrl_monitor_tg

* 5 kohm divider unit
.subckt vctrl_monitor_unit a b vss
xr a b vss sky130_fd_pr__res_high_po_0p35 l=4.057
.ends vctrl_monitor_unit

.subckt vctrl_monitor vctrl low high en ibias vdd vss

xinven en enb vdd vss vctrl_monitor_inv

* reference divider, 36 units of 5 kohm
* the taps are fractions of vdd, 8/36 being 0.40 V at 1.8 V, and one unit of hysteresis is 50 mV
xmhead top enb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xu36 top u35 vss vctrl_monitor_unit
xu35 u35 u34 vss vctrl_monitor_unit
xu34 u34 u33 vss vctrl_monitor_unit
xu33 u33 u32 vss vctrl_monitor_unit
xu32 u32 u31 vss vctrl_monitor_unit
xu31 u31 u30 vss vctrl_monitor_unit
xu30 u30 u29 vss vctrl_monitor_unit
xu29 u29 tap_high vss vctrl_monitor_unit
xu28 tap_high tap_high_back vss vctrl_monitor_unit
xu27 tap_high_back u26 vss vctrl_monitor_unit
xu26 u26 u25 vss vctrl_monitor_unit
xu25 u25 u24 vss vctrl_monitor_unit
xu24 u24 u23 vss vctrl_monitor_unit
xu23 u23 u22 vss vctrl_monitor_unit
xu22 u22 u21 vss vctrl_monitor_unit
xu21 u21 u20 vss vctrl_monitor_unit
xu20 u20 u19 vss vctrl_monitor_unit
xu19 u19 u18 vss vctrl_monitor_unit
xu18 u18 u17 vss vctrl_monitor_unit
xu17 u17 u16 vss vctrl_monitor_unit
xu16 u16 u15 vss vctrl_monitor_unit
xu15 u15 u14 vss vctrl_monitor_unit
xu14 u14 u13 vss vctrl_monitor_unit
xu13 u13 u12 vss vctrl_monitor_unit
xu12 u12 u11 vss vctrl_monitor_unit
xu11 u11 u10 vss vctrl_monitor_unit
xu10 u10 tap_low_back vss vctrl_monitor_unit
xu9 tap_low_back tap_low vss vctrl_monitor_unit
xu8 tap_low u7 vss vctrl_monitor_unit
xu7 u7 u6 vss vctrl_monitor_unit
xu6 u6 u5 vss vctrl_monitor_unit
xu5 u5 u4 vss vctrl_monitor_unit
xu4 u4 u3 vss vctrl_monitor_unit
xu3 u3 u2 vss vctrl_monitor_unit
xu2 u2 u1 vss vctrl_monitor_unit
xu1 u1 vss vss vctrl_monitor_unit

* local bias
* a pfet mirrored from ibias needs about 0.3 V of drain headroom, more than the
* low comparator's tail has at 1.71 V, so we rebuild a weakly inverted pfet bias
* from nbias
xmsb srcb enb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmpb nbias ibias srcb vdd sky130_fd_pr__pfet_01v8 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmnb nbias nbias vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmcb nbias enb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmnp pbias nbias vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmpd pbias pbias vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 nf=2 ad=1.16 as=2.32 pd=1.16 ps=10.32
xmcp pbias en vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58

* low comparator, pmos pair
* input pair 1/0.5 for a few fF on vctrl
* pair bodies on their own well at the tail so that the pair keeps headroom at 0.4 V
xmtl taill pbias vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 nf=2 ad=1.16 as=2.32 pd=1.16 ps=10.32
xmp1l sidel vctrl taill taill sky130_fd_pr__pfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmp2l outl refl taill taill sky130_fd_pr__pfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmn1l sidel sidel vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmn2l outl sidel vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* second stage, 2/1 at twice the mirror current so that the stage is balanced at the trip point
xmn3l gainl outl vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmp4l gainl pbias vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 nf=2 ad=1.16 as=2.32 pd=1.16 ps=10.32
xmc1l outl enb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmc2l gainl enb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xnandl en gainl lowb vdd vss vctrl_monitor_nand2
xinvl lowb low vdd vss vctrl_monitor_inv
* hysteresis by stepping the reference up one unit while low is asserted
xtgl0 tap_low refl lowb low vdd vss vctrl_monitor_tg
xtgl1 tap_low_back refl low lowb vdd vss vctrl_monitor_tg

* high comparator, nmos pair
* wide, short pfet loads sit near threshold so that the pair keeps its drain headroom at vdd - 0.4 V
xmth tailh nbias vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmn1h sideh vctrl tailh vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmn2h outh refh tailh vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmp1h sideh sideh vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5 nf=2 ad=1.16 as=2.32 pd=1.16 ps=10.32
xmp2h outh sideh vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5 nf=2 ad=1.16 as=2.32 pd=1.16 ps=10.32
xmp3h gainh outh vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=0.5 nf=4 ad=2.32 as=3.48 pd=2.32 ps=12.64
xmn4h gainh nbias vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmc1h outh en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmc2h gainh en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnorh enb gainh high vdd vss vctrl_monitor_nor2
xinvh high highb vdd vss vctrl_monitor_inv
* hysteresis by stepping the reference down one unit while high is asserted
xtgh0 tap_high refh highb high vdd vss vctrl_monitor_tg
xtgh1 tap_high_back refh high highb vdd vss vctrl_monitor_tg

* wire estimates
cw_vctrl vctrl vss 2f
cw_refl refl vss 2f
cw_refh refh vss 2f
.ends vctrl_monitor
