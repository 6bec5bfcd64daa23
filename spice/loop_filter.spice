* Loop filter with calibration hold

* inverter
.subckt loop_filter_inv a y vdd vss
xmp y a vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmn y a vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
.ends loop_filter_inv

* two-input nor
.subckt loop_filter_nor2 a b y vdd vss
xmpa mid a vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmpb y b mid vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmna y a vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmnb y b vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
.ends loop_filter_nor2

* three-input nor
.subckt loop_filter_nor3 a b c y vdd vss
xmpa mid1 a vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xmpb mid2 b mid1 vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xmpc y c mid2 vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xmna y a vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmnb y b vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmnc y c vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
.ends loop_filter_nor3

* transmission gate, a on the source strips, b on the drain strips
.subckt loop_filter_tg a b on onb vdd vss wn=2 wp=4 fn=1 fp=1 len=0.15
xmn b on a vss sky130_fd_pr__nfet_01v8_lvt w={wn} l={len} nf={fn} ad={0.29*wn/2} as={0.29*wn*(fn+2)/(2*fn)} pd={0.58*fn} ps={0.58*fn+2*wn/fn}
xmp b onb a vdd sky130_fd_pr__pfet_01v8 w={wp} l={len} nf={fp} ad={0.29*wp/2} as={0.29*wp*(fp+2)/(2*fp)} pd={0.58*fp} ps={0.58*fp+2*wp/fp}
.ends loop_filter_tg

.subckt loop_filter in vctrl cal_hold cal_sel0 cal_sel1 vdd vss

* zero, R1 and C1
* R1 matches the bias reference resistor type so that Icp times R1 tracks vdd only
xr1 in zero vss sky130_fd_pr__res_high_po_0p35 l=11.09 $ 12 kohm: 2.0 MHz crossover at 240 uA and 153 MHz/V
* 120 pF as twenty-four 5 pF plates, since the kit's MIM model ignores mult
xc1_0 zero vss sky130_fd_pr__cap_mim_m3_1 w=49.85 l=49.85
xc1_1 zero vss sky130_fd_pr__cap_mim_m3_1 w=49.85 l=49.85
xc1_2 zero vss sky130_fd_pr__cap_mim_m3_1 w=49.85 l=49.85
xc1_3 zero vss sky130_fd_pr__cap_mim_m3_1 w=49.85 l=49.85
xc1_4 zero vss sky130_fd_pr__cap_mim_m3_1 w=49.85 l=49.85
xc1_5 zero vss sky130_fd_pr__cap_mim_m3_1 w=49.85 l=49.85
xc1_6 zero vss sky130_fd_pr__cap_mim_m3_1 w=49.85 l=49.85
xc1_7 zero vss sky130_fd_pr__cap_mim_m3_1 w=49.85 l=49.85
xc1_8 zero vss sky130_fd_pr__cap_mim_m3_1 w=49.85 l=49.85
xc1_9 zero vss sky130_fd_pr__cap_mim_m3_1 w=49.85 l=49.85
xc1_10 zero vss sky130_fd_pr__cap_mim_m3_1 w=49.85 l=49.85
xc1_11 zero vss sky130_fd_pr__cap_mim_m3_1 w=49.85 l=49.85
xc1_12 zero vss sky130_fd_pr__cap_mim_m3_1 w=49.85 l=49.85
xc1_13 zero vss sky130_fd_pr__cap_mim_m3_1 w=49.85 l=49.85
xc1_14 zero vss sky130_fd_pr__cap_mim_m3_1 w=49.85 l=49.85
xc1_15 zero vss sky130_fd_pr__cap_mim_m3_1 w=49.85 l=49.85
xc1_16 zero vss sky130_fd_pr__cap_mim_m3_1 w=49.85 l=49.85
xc1_17 zero vss sky130_fd_pr__cap_mim_m3_1 w=49.85 l=49.85
xc1_18 zero vss sky130_fd_pr__cap_mim_m3_1 w=49.85 l=49.85
xc1_19 zero vss sky130_fd_pr__cap_mim_m3_1 w=49.85 l=49.85
xc1_20 zero vss sky130_fd_pr__cap_mim_m3_1 w=49.85 l=49.85
xc1_21 zero vss sky130_fd_pr__cap_mim_m3_1 w=49.85 l=49.85
xc1_22 zero vss sky130_fd_pr__cap_mim_m3_1 w=49.85 l=49.85
xc1_23 zero vss sky130_fd_pr__cap_mim_m3_1 w=49.85 l=49.85

* no C2 of its own
* The vctrl load (about 2.7 pF at the lock point) already sits where C2 would, and
* MIM added here costs phase margin.

* R3, small on purpose
* The pump node holds only about 0.1 pF of junctions of its own. At 130 ohm it keeps
* the vctrl load up to about 1 GHz, so a phase step moves it no further than vctrl.
xr3 in vctrl vss sky130_fd_pr__res_high_po_5p73 l=1 $ 130 ohm

* hold and select decode
* the taps are selected only during hold, so that in lock two off switches in
* series separate vctrl from the unpowered ladder, which the header's leakage
* pulls towards vdd
xinvh cal_hold holdb vdd vss loop_filter_inv
xinv0 cal_sel0 sel0b vdd vss loop_filter_inv
xinv1 cal_sel1 sel1b vdd vss loop_filter_inv
xnorl holdb cal_sel0 cal_sel1 pick_low vdd vss loop_filter_nor3
xnorh holdb cal_sel0 sel1b pick_high vdd vss loop_filter_nor3
xnorm holdb sel0b pick_mid vdd vss loop_filter_nor2
xinvl pick_low pick_lowb vdd vss loop_filter_inv
xinvhi pick_high pick_highb vdd vss loop_filter_inv
xinvm pick_mid pick_midb vdd vss loop_filter_inv

* tap ladder, 12 equal units, powered only during hold
* taps at 4/12, 6/12 and 8/12 of vdd
* header and footer wide so that their drop narrows the tap step by under 0.5 %
xmhead top holdb vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=0.15 nf=8 ad=5.8 as=7.25 pd=4.6 ps=15.2
xrl1 top t11 vss sky130_fd_pr__res_high_po_0p69 l=4.18
xrl2 t11 t10 vss sky130_fd_pr__res_high_po_0p69 l=4.18
xrl3 t10 t9 vss sky130_fd_pr__res_high_po_0p69 l=4.18
xrl4 t9 tap_high vss sky130_fd_pr__res_high_po_0p69 l=4.18
xrl5 tap_high t7 vss sky130_fd_pr__res_high_po_0p69 l=4.18
xrl6 t7 tap_mid vss sky130_fd_pr__res_high_po_0p69 l=4.18
xrl7 tap_mid t5 vss sky130_fd_pr__res_high_po_0p69 l=4.18
xrl8 t5 tap_low vss sky130_fd_pr__res_high_po_0p69 l=4.18
xrl9 tap_low t3 vss sky130_fd_pr__res_high_po_0p69 l=4.18
xrl10 t3 t2 vss sky130_fd_pr__res_high_po_0p69 l=4.18
xrl11 t2 t1 vss sky130_fd_pr__res_high_po_0p69 l=4.18
xrl12 t1 bottom vss sky130_fd_pr__res_high_po_0p69 l=4.18
xmfoot bottom cal_hold vss vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=4 ad=2.9 as=4.35 pd=2.3 ps=12.9

* tap select
* 0.5 um long to keep their subthreshold current off the hold bus in lock
xtgl tap_low bus pick_low pick_lowb vdd vss loop_filter_tg wn=2 wp=4 fn=2 fp=2 len=0.5
xtgm tap_mid bus pick_mid pick_midb vdd vss loop_filter_tg wn=2 wp=4 fn=2 fp=2 len=0.5
xtgh tap_high bus pick_high pick_highb vdd vss loop_filter_tg wn=2 wp=4 fn=2 fp=2 len=0.5

* hold switches
* near mid vdd both halves run close to threshold with body effect, so the nfet
* is lvt and both are wide, for at most 0.4 kohm at the slow and fast corners
xtgin bus in cal_hold holdb vdd vss loop_filter_tg wn=16 wp=32 fn=4 fp=8
xtgvc bus vctrl cal_hold holdb vdd vss loop_filter_tg wn=16 wp=32 fn=4 fp=8

* wire estimates
cw_in in vss 10f
cw_vctrl vctrl vss 10f
cw_bus bus vss 5f
cw_zero zero vss 5f
.ends loop_filter
