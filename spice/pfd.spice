* pfd: tri-state phase-frequency detector with late flag

.subckt pfd_inv a y vdd vss wp=1 wn=0.5
xp y a vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58}
xn y a vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58}
.ends pfd_inv

.subckt pfd_nand2 a b y vdd vss
xpa y a vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpb y b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xna y a mid vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnb mid b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends pfd_nand2

* y = not (a1 a2 + b)
.subckt pfd_aoi21 a1 a2 b y vdd vss
xpa1 pm a1 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpa2 pm a2 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpb y b pm vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xna1 y a1 nm vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xna2 nm a2 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnb y b vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
.ends pfd_aoi21

.subckt pfd_nor2 a b y vdd vss wp=1
xpa pm a vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58}
xpb y b pm vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58}
xna y a vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xnb y b vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
.ends pfd_nor2

* one RC delay stage, non-inverting
* 10.9 kohm of poly into 34 fF of MIM, 0.37 ns, delays an edge by 0.43 to 0.6 ns over the corners
.subckt pfd_rc a y vdd vss rlen=10 cside=4
xi1 a d vdd vss pfd_inv wp=1 wn=0.5
xr d c vss sky130_fd_pr__res_high_po_0p35 l={rlen}
xc c vss sky130_fd_pr__cap_mim_m3_1 w={cside} l={cside}
xi2 c y vdd vss pfd_inv wp=1 wn=0.5
.ends pfd_rc

* input receiver, used for both ref and fb
.subckt pfd_rx a y vdd vss
xi1 a m vdd vss pfd_inv wp=1 wn=0.5
xi2 m y vdd vss pfd_inv wp=2 wn=1
.ends pfd_rx

* output drivers for the pump's switch pairs
* The main switch of each pair closes one to three inverter delays before its dummy opens
* and opens after the dummy closes. With the complements merely aligned, both switches
* sat below threshold near the crossing, because their sources are 0.7 V from the gate
* rails, and the source or sink node floated.
.subckt pfd_drv_up q qb up upb vdd vss
xi1 q qb vdd vss pfd_inv wp=1 wn=0.5
xi2 qb qd vdd vss pfd_inv wp=1 wn=0.5
xi3 qd qdb vdd vss pfd_inv wp=1 wn=0.5
* The NOR's series pfets set how much longer the UP pair overlaps than the DN pair.
* At 1.2 um the two overlaps' split charge cancels the UP switches' larger channel
* charge to within 1 fC at every corner (1 um left +1.3 fC, 2 um -2.4 fC at typical).
xlate qb qdb a vdd vss pfd_nor2 wp=1.2
xearly q qd b vdd vss pfd_nor2 wp=1.2
xa1 a ab vdd vss pfd_inv wp=1 wn=0.5
xa2 ab up vdd vss pfd_inv wp=6 wn=3 $ drives an 18 um switch and its wire in about 60 ps
xb1 b bb vdd vss pfd_inv wp=1 wn=0.5
xb2 bb upb vdd vss pfd_inv wp=6 wn=3
.ends pfd_drv_up

.subckt pfd_drv_dn q qb dn dnb vdd vss
xi1 q qb vdd vss pfd_inv wp=1 wn=0.5
xi2 qb qd vdd vss pfd_inv wp=1 wn=0.5
xi3 qd qdb vdd vss pfd_inv wp=1 wn=0.5
xearly qb qdb a vdd vss pfd_nand2
xlate q qd b vdd vss pfd_nand2
xa1 a ab vdd vss pfd_inv wp=1 wn=0.5
xa2 ab dn vdd vss pfd_inv wp=3 wn=1.5 $ drives a 6 um switch and its wire in about 50 ps
xb1 b bb vdd vss pfd_inv wp=1 wn=0.5
xb2 bb dnb vdd vss pfd_inv wp=3 wn=1.5
.ends pfd_drv_dn

.subckt pfd ref fb up upb dn dnb late vdd vss

* matched receivers
xrxr ref refc vdd vss pfd_rx
xrxf fb fbc vdd vss pfd_rx

* phase detector
xffu refc vdd rstb vss vss vdd vdd qu sky130_fd_sc_hd__dfrtp_1
xffd fbc vdd rstb vss vss vdd vdd qd sky130_fd_sc_hd__dfrtp_1

* reset, asserted by both outputs and held by a delayed copy
* The kit flip-flop clears its master latch more slowly than it clears Q,
* so the hold keeps the reset low after Q falls; without it Q rises again
* while the clock is still high.
xrn qu qd hold rstb vdd vss pfd_aoi21
xboth qub qdb both vdd vss pfd_nor2
xh1 both hd1 vdd vss pfd_inv wp=1 wn=0.5
xh2 hd1 hold vdd vss pfd_inv wp=1 wn=0.5

* pump drivers
xdu qu qub up upb vdd vss pfd_drv_up
xdd qd qdb dn dnb vdd vss pfd_drv_dn

* late check, 1 ns after the earlier edge
* started is a one-shot set by the first of UP and DN. chk clears it and it
* re-arms when chk falls, so a long UP or DN gives one check per cycle.
xany qub qdb any vdd vss pfd_nand2
xffs any vdd chkb vss vss vdd vdd started sky130_fd_sc_hd__dfrtp_1
xdl1 started dl vdd vss pfd_rc rlen=10 cside=4
xdl2 dl chk vdd vss pfd_rc rlen=10 cside=4
xchkb chk chkb vdd vss pfd_inv wp=1 wn=0.5
xffl chk any vdd vss vss vdd vdd lq sky130_fd_sc_hd__dfrtp_1
xlb1 lq lqb vdd vss pfd_inv wp=1 wn=0.5
xlb2 lqb late vdd vss pfd_inv wp=2 wn=1

* wire estimates
cw_refc refc vss 3f
cw_fbc fbc vss 3f
cw_rstb rstb vss 4f
cw_up up vss 10f
cw_upb upb vss 10f
cw_dn dn vss 10f
cw_dnb dnb vss 10f
cw_any any vss 4f
.ends pfd
