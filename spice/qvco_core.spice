* qvco_core, pulsed-bias quadrature LC oscillator core
.subckt qvco_core ip in qp qn vctrl band0 band1 band2 band3 en vbgn vbgp vdd vss

* nmos stacks, int at the tank, ext on the footer rail
* The mid gate takes the other tank's node that falls through the pulse when Q lags I.
* This wiring favours Q lagging I from an I-only kick, but start-up noise still picks the rotation.
xmn_int_ip ip gn_in nm_ip vss sky130_fd_pr__nfet_01v8_lvt w=215 l=0.15 nf=43 ad=31.9 as=31.9 pd=233 ps=233 $ 215 um: 3.4 mA of stack current at 0.46 V peak per node
xmn_mid_ip nm_ip gn_qp ne_ip vss sky130_fd_pr__nfet_01v8_lvt w=107.5 l=0.15 nf=22 ad=15.6 as=17 pd=114 ps=124
xmn_ext_ip ne_ip gn_qn nrail vss sky130_fd_pr__nfet_01v8_lvt w=64.5 l=0.15 nf=13 ad=10.1 as=10.1 pd=73.5 ps=73.5
xmn_int_in in gn_ip nm_in vss sky130_fd_pr__nfet_01v8_lvt w=215 l=0.15 nf=43 ad=31.9 as=31.9 pd=233 ps=233
xmn_mid_in nm_in gn_qn ne_in vss sky130_fd_pr__nfet_01v8_lvt w=107.5 l=0.15 nf=22 ad=15.6 as=17 pd=114 ps=124
xmn_ext_in ne_in gn_qp nrail vss sky130_fd_pr__nfet_01v8_lvt w=64.5 l=0.15 nf=13 ad=10.1 as=10.1 pd=73.5 ps=73.5
xmn_int_qp qp gn_qn nm_qp vss sky130_fd_pr__nfet_01v8_lvt w=215 l=0.15 nf=43 ad=31.9 as=31.9 pd=233 ps=233
xmn_mid_qp nm_qp gn_in ne_qp vss sky130_fd_pr__nfet_01v8_lvt w=107.5 l=0.15 nf=22 ad=15.6 as=17 pd=114 ps=124
xmn_ext_qp ne_qp gn_ip nrail vss sky130_fd_pr__nfet_01v8_lvt w=64.5 l=0.15 nf=13 ad=10.1 as=10.1 pd=73.5 ps=73.5
xmn_int_qn qn gn_qp nm_qn vss sky130_fd_pr__nfet_01v8_lvt w=215 l=0.15 nf=43 ad=31.9 as=31.9 pd=233 ps=233
xmn_mid_qn nm_qn gn_ip ne_qn vss sky130_fd_pr__nfet_01v8_lvt w=107.5 l=0.15 nf=22 ad=15.6 as=17 pd=114 ps=124
xmn_ext_qn ne_qn gn_in nrail vss sky130_fd_pr__nfet_01v8_lvt w=64.5 l=0.15 nf=13 ad=10.1 as=10.1 pd=73.5 ps=73.5

* pmos stacks, int and mid in their own wells tied to source
* Tying the wells to source removes the body effect that the 0.8 V of pmos headroom cannot afford.
xmp_int_ip ip gp_in pm_ip pm_ip sky130_fd_pr__pfet_01v8 w=225 l=0.15 nf=45 ad=33.4 as=33.4 pd=243 ps=243 $ 225 um: matches the nmos stack current
xmp_mid_ip pm_ip gp_qp pe_ip pe_ip sky130_fd_pr__pfet_01v8 w=112.5 l=0.15 nf=22 ad=16.3 as=17.8 pd=119 ps=130
xmp_ext_ip pe_ip gp_qn vdd vdd sky130_fd_pr__pfet_01v8 w=67.5 l=0.15 nf=14 ad=9.79 as=11.2 pd=71.6 ps=81.8
xmp_int_in in gp_ip pm_in pm_in sky130_fd_pr__pfet_01v8 w=225 l=0.15 nf=45 ad=33.4 as=33.4 pd=243 ps=243
xmp_mid_in pm_in gp_qn pe_in pe_in sky130_fd_pr__pfet_01v8 w=112.5 l=0.15 nf=22 ad=16.3 as=17.8 pd=119 ps=130
xmp_ext_in pe_in gp_qp vdd vdd sky130_fd_pr__pfet_01v8 w=67.5 l=0.15 nf=14 ad=9.79 as=11.2 pd=71.6 ps=81.8
xmp_int_qp qp gp_qn pm_qp pm_qp sky130_fd_pr__pfet_01v8 w=225 l=0.15 nf=45 ad=33.4 as=33.4 pd=243 ps=243
xmp_mid_qp pm_qp gp_in pe_qp pe_qp sky130_fd_pr__pfet_01v8 w=112.5 l=0.15 nf=22 ad=16.3 as=17.8 pd=119 ps=130
xmp_ext_qp pe_qp gp_ip vdd vdd sky130_fd_pr__pfet_01v8 w=67.5 l=0.15 nf=14 ad=9.79 as=11.2 pd=71.6 ps=81.8
xmp_int_qn qn gp_qp pm_qn pm_qn sky130_fd_pr__pfet_01v8 w=225 l=0.15 nf=45 ad=33.4 as=33.4 pd=243 ps=243
xmp_mid_qn pm_qn gp_ip pe_qn pe_qn sky130_fd_pr__pfet_01v8 w=112.5 l=0.15 nf=22 ad=16.3 as=17.8 pd=119 ps=130
xmp_ext_qn pe_qn gp_in vdd vdd sky130_fd_pr__pfet_01v8 w=67.5 l=0.15 nf=14 ad=9.79 as=11.2 pd=71.6 ps=81.8

* gate coupling and bias
xcn_ip ip gn_ip sky130_fd_pr__cap_mim_m3_1 w=60 l=60 $ 7.4 pF: about 15 times the 0.48 pF nmos gate net
xrn_ip vbgn gn_ip vss sky130_fd_pr__res_high_po_0p35 l=9 $ 10 kOhm: 80 ns to settle, under 5 % of the tank loss
xcp_ip ip gp_ip sky130_fd_pr__cap_mim_m3_1 w=64 l=64 $ 8.4 pF: about 18 times the 0.46 pF pmos gate net
xrp_ip vbgp gp_ip_r vss sky130_fd_pr__res_high_po_0p35 l=9
xmp_iso_ip gp_ip_r en gp_ip vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcn_in in gn_in sky130_fd_pr__cap_mim_m3_1 w=60 l=60
xrn_in vbgn gn_in vss sky130_fd_pr__res_high_po_0p35 l=9
xcp_in in gp_in sky130_fd_pr__cap_mim_m3_1 w=64 l=64
xrp_in vbgp gp_in_r vss sky130_fd_pr__res_high_po_0p35 l=9
xmp_iso_in gp_in_r en gp_in vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcn_qp qp gn_qp sky130_fd_pr__cap_mim_m3_1 w=60 l=60
xrn_qp vbgn gn_qp vss sky130_fd_pr__res_high_po_0p35 l=9
xcp_qp qp gp_qp sky130_fd_pr__cap_mim_m3_1 w=64 l=64
xrp_qp vbgp gp_qp_r vss sky130_fd_pr__res_high_po_0p35 l=9
xmp_iso_qp gp_qp_r en gp_qp vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcn_qn qn gn_qn sky130_fd_pr__cap_mim_m3_1 w=60 l=60
xrn_qn vbgn gn_qn vss sky130_fd_pr__res_high_po_0p35 l=9
xcp_qn qn gp_qn sky130_fd_pr__cap_mim_m3_1 w=64 l=64
xrp_qn vbgp gp_qn_r vss sky130_fd_pr__res_high_po_0p35 l=9
xmp_iso_qn gp_qn_r en gp_qn vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* pmos gates parked at vdd while disabled
* The series nfets above open while en is low, so the parked nets do not drag vbgp
* up and the bias is still in place when en rises.
xmp_park_ip gp_ip en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmp_park_in gp_in en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmp_park_qp gp_qp en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmp_park_qn gp_qn en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* enable footer
xmfoot nrail en vss vss sky130_fd_pr__nfet_01v8 w=200 l=0.15 nf=40 ad=29 as=30.4 pd=212 ps=222 $ 200 um: rail at 13 mV mean, 19 mV peak under the pulses
xcrail nrail vss sky130_fd_pr__cap_mim_m3_1 w=40 l=40
cw_nrail nrail vss 20f $ wire estimate

* varactors, gate on the tank and well on vctrl
* Source and drain go to vss so that no inversion layer forms under the tank swing.
* With them on vctrl the C-V curve turns back up at high vctrl and Kvco collapses.
* The kit model has a fixed body resistance per instance, so one wide varactor
* shows a Q near 4. We repeat a 10 um cell, as the layout would contact each one.
xmvar_ip_0 vss ip vss vctrl sky130_fd_pr__pfet_01v8 w=10 l=0.35 nf=2 ad=1.45 as=2.9 pd=10.6 ps=21.2 $ 13 x 10 um: Kvco against the 4.45 GHz top band
xmvar_ip_1 vss ip vss vctrl sky130_fd_pr__pfet_01v8 w=10 l=0.35 nf=2 ad=1.45 as=2.9 pd=10.6 ps=21.2
xmvar_ip_2 vss ip vss vctrl sky130_fd_pr__pfet_01v8 w=10 l=0.35 nf=2 ad=1.45 as=2.9 pd=10.6 ps=21.2
xmvar_ip_3 vss ip vss vctrl sky130_fd_pr__pfet_01v8 w=10 l=0.35 nf=2 ad=1.45 as=2.9 pd=10.6 ps=21.2
xmvar_ip_4 vss ip vss vctrl sky130_fd_pr__pfet_01v8 w=10 l=0.35 nf=2 ad=1.45 as=2.9 pd=10.6 ps=21.2
xmvar_ip_5 vss ip vss vctrl sky130_fd_pr__pfet_01v8 w=10 l=0.35 nf=2 ad=1.45 as=2.9 pd=10.6 ps=21.2
xmvar_ip_6 vss ip vss vctrl sky130_fd_pr__pfet_01v8 w=10 l=0.35 nf=2 ad=1.45 as=2.9 pd=10.6 ps=21.2
xmvar_ip_7 vss ip vss vctrl sky130_fd_pr__pfet_01v8 w=10 l=0.35 nf=2 ad=1.45 as=2.9 pd=10.6 ps=21.2
xmvar_ip_8 vss ip vss vctrl sky130_fd_pr__pfet_01v8 w=10 l=0.35 nf=2 ad=1.45 as=2.9 pd=10.6 ps=21.2
xmvar_ip_9 vss ip vss vctrl sky130_fd_pr__pfet_01v8 w=10 l=0.35 nf=2 ad=1.45 as=2.9 pd=10.6 ps=21.2
xmvar_ip_10 vss ip vss vctrl sky130_fd_pr__pfet_01v8 w=10 l=0.35 nf=2 ad=1.45 as=2.9 pd=10.6 ps=21.2
xmvar_ip_11 vss ip vss vctrl sky130_fd_pr__pfet_01v8 w=10 l=0.35 nf=2 ad=1.45 as=2.9 pd=10.6 ps=21.2
xmvar_ip_12 vss ip vss vctrl sky130_fd_pr__pfet_01v8 w=10 l=0.35 nf=2 ad=1.45 as=2.9 pd=10.6 ps=21.2
xmvar_in_0 vss in vss vctrl sky130_fd_pr__pfet_01v8 w=10 l=0.35 nf=2 ad=1.45 as=2.9 pd=10.6 ps=21.2
xmvar_in_1 vss in vss vctrl sky130_fd_pr__pfet_01v8 w=10 l=0.35 nf=2 ad=1.45 as=2.9 pd=10.6 ps=21.2
xmvar_in_2 vss in vss vctrl sky130_fd_pr__pfet_01v8 w=10 l=0.35 nf=2 ad=1.45 as=2.9 pd=10.6 ps=21.2
xmvar_in_3 vss in vss vctrl sky130_fd_pr__pfet_01v8 w=10 l=0.35 nf=2 ad=1.45 as=2.9 pd=10.6 ps=21.2
xmvar_in_4 vss in vss vctrl sky130_fd_pr__pfet_01v8 w=10 l=0.35 nf=2 ad=1.45 as=2.9 pd=10.6 ps=21.2
xmvar_in_5 vss in vss vctrl sky130_fd_pr__pfet_01v8 w=10 l=0.35 nf=2 ad=1.45 as=2.9 pd=10.6 ps=21.2
xmvar_in_6 vss in vss vctrl sky130_fd_pr__pfet_01v8 w=10 l=0.35 nf=2 ad=1.45 as=2.9 pd=10.6 ps=21.2
xmvar_in_7 vss in vss vctrl sky130_fd_pr__pfet_01v8 w=10 l=0.35 nf=2 ad=1.45 as=2.9 pd=10.6 ps=21.2
xmvar_in_8 vss in vss vctrl sky130_fd_pr__pfet_01v8 w=10 l=0.35 nf=2 ad=1.45 as=2.9 pd=10.6 ps=21.2
xmvar_in_9 vss in vss vctrl sky130_fd_pr__pfet_01v8 w=10 l=0.35 nf=2 ad=1.45 as=2.9 pd=10.6 ps=21.2
xmvar_in_10 vss in vss vctrl sky130_fd_pr__pfet_01v8 w=10 l=0.35 nf=2 ad=1.45 as=2.9 pd=10.6 ps=21.2
xmvar_in_11 vss in vss vctrl sky130_fd_pr__pfet_01v8 w=10 l=0.35 nf=2 ad=1.45 as=2.9 pd=10.6 ps=21.2
xmvar_in_12 vss in vss vctrl sky130_fd_pr__pfet_01v8 w=10 l=0.35 nf=2 ad=1.45 as=2.9 pd=10.6 ps=21.2
xmvar_qp_0 vss qp vss vctrl sky130_fd_pr__pfet_01v8 w=10 l=0.35 nf=2 ad=1.45 as=2.9 pd=10.6 ps=21.2
xmvar_qp_1 vss qp vss vctrl sky130_fd_pr__pfet_01v8 w=10 l=0.35 nf=2 ad=1.45 as=2.9 pd=10.6 ps=21.2
xmvar_qp_2 vss qp vss vctrl sky130_fd_pr__pfet_01v8 w=10 l=0.35 nf=2 ad=1.45 as=2.9 pd=10.6 ps=21.2
xmvar_qp_3 vss qp vss vctrl sky130_fd_pr__pfet_01v8 w=10 l=0.35 nf=2 ad=1.45 as=2.9 pd=10.6 ps=21.2
xmvar_qp_4 vss qp vss vctrl sky130_fd_pr__pfet_01v8 w=10 l=0.35 nf=2 ad=1.45 as=2.9 pd=10.6 ps=21.2
xmvar_qp_5 vss qp vss vctrl sky130_fd_pr__pfet_01v8 w=10 l=0.35 nf=2 ad=1.45 as=2.9 pd=10.6 ps=21.2
xmvar_qp_6 vss qp vss vctrl sky130_fd_pr__pfet_01v8 w=10 l=0.35 nf=2 ad=1.45 as=2.9 pd=10.6 ps=21.2
xmvar_qp_7 vss qp vss vctrl sky130_fd_pr__pfet_01v8 w=10 l=0.35 nf=2 ad=1.45 as=2.9 pd=10.6 ps=21.2
xmvar_qp_8 vss qp vss vctrl sky130_fd_pr__pfet_01v8 w=10 l=0.35 nf=2 ad=1.45 as=2.9 pd=10.6 ps=21.2
xmvar_qp_9 vss qp vss vctrl sky130_fd_pr__pfet_01v8 w=10 l=0.35 nf=2 ad=1.45 as=2.9 pd=10.6 ps=21.2
xmvar_qp_10 vss qp vss vctrl sky130_fd_pr__pfet_01v8 w=10 l=0.35 nf=2 ad=1.45 as=2.9 pd=10.6 ps=21.2
xmvar_qp_11 vss qp vss vctrl sky130_fd_pr__pfet_01v8 w=10 l=0.35 nf=2 ad=1.45 as=2.9 pd=10.6 ps=21.2
xmvar_qp_12 vss qp vss vctrl sky130_fd_pr__pfet_01v8 w=10 l=0.35 nf=2 ad=1.45 as=2.9 pd=10.6 ps=21.2
xmvar_qn_0 vss qn vss vctrl sky130_fd_pr__pfet_01v8 w=10 l=0.35 nf=2 ad=1.45 as=2.9 pd=10.6 ps=21.2
xmvar_qn_1 vss qn vss vctrl sky130_fd_pr__pfet_01v8 w=10 l=0.35 nf=2 ad=1.45 as=2.9 pd=10.6 ps=21.2
xmvar_qn_2 vss qn vss vctrl sky130_fd_pr__pfet_01v8 w=10 l=0.35 nf=2 ad=1.45 as=2.9 pd=10.6 ps=21.2
xmvar_qn_3 vss qn vss vctrl sky130_fd_pr__pfet_01v8 w=10 l=0.35 nf=2 ad=1.45 as=2.9 pd=10.6 ps=21.2
xmvar_qn_4 vss qn vss vctrl sky130_fd_pr__pfet_01v8 w=10 l=0.35 nf=2 ad=1.45 as=2.9 pd=10.6 ps=21.2
xmvar_qn_5 vss qn vss vctrl sky130_fd_pr__pfet_01v8 w=10 l=0.35 nf=2 ad=1.45 as=2.9 pd=10.6 ps=21.2
xmvar_qn_6 vss qn vss vctrl sky130_fd_pr__pfet_01v8 w=10 l=0.35 nf=2 ad=1.45 as=2.9 pd=10.6 ps=21.2
xmvar_qn_7 vss qn vss vctrl sky130_fd_pr__pfet_01v8 w=10 l=0.35 nf=2 ad=1.45 as=2.9 pd=10.6 ps=21.2
xmvar_qn_8 vss qn vss vctrl sky130_fd_pr__pfet_01v8 w=10 l=0.35 nf=2 ad=1.45 as=2.9 pd=10.6 ps=21.2
xmvar_qn_9 vss qn vss vctrl sky130_fd_pr__pfet_01v8 w=10 l=0.35 nf=2 ad=1.45 as=2.9 pd=10.6 ps=21.2
xmvar_qn_10 vss qn vss vctrl sky130_fd_pr__pfet_01v8 w=10 l=0.35 nf=2 ad=1.45 as=2.9 pd=10.6 ps=21.2
xmvar_qn_11 vss qn vss vctrl sky130_fd_pr__pfet_01v8 w=10 l=0.35 nf=2 ad=1.45 as=2.9 pd=10.6 ps=21.2
xmvar_qn_12 vss qn vss vctrl sky130_fd_pr__pfet_01v8 w=10 l=0.35 nf=2 ad=1.45 as=2.9 pd=10.6 ps=21.2
cw_vctrl vctrl vss 30f $ wire estimate

* switched banks, differential switch between the two halves
xcbi0a ip sa_i0 sky130_fd_pr__cap_mim_m3_1 w=6.8 l=6.8 $ 95 fF per side
xcbi0b in sb_i0 sky130_fd_pr__cap_mim_m3_1 w=6.8 l=6.8
xmsw_i0 sa_i0 band0 sb_i0 vss sky130_fd_pr__nfet_01v8 w=32 l=0.15 nf=8 ad=4.64 as=5.8 pd=34.3 ps=42.9 $ 32 um per unit: switched-in Q near 40
xmdn_sa_i0 sa_i0 band0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmup_sa_i0 sa_i0 band0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=4 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ long pull-up: a stronger one loads the tank
xmdn_sb_i0 sb_i0 band0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmup_sb_i0 sb_i0 band0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=4 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xcbi1a ip sa_i1 sky130_fd_pr__cap_mim_m3_1 w=9.62 l=9.62 $ 190 fF per side
xcbi1b in sb_i1 sky130_fd_pr__cap_mim_m3_1 w=9.62 l=9.62
xmsw_i1 sa_i1 band1 sb_i1 vss sky130_fd_pr__nfet_01v8 w=64 l=0.15 nf=16 ad=9.28 as=10.4 pd=68.6 ps=77.2
xmdn_sa_i1 sa_i1 band1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmup_sa_i1 sa_i1 band1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=4 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmdn_sb_i1 sb_i1 band1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmup_sb_i1 sb_i1 band1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=4 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xcbi2a ip sa_i2 sky130_fd_pr__cap_mim_m3_1 w=13.6 l=13.6 $ 380 fF per side
xcbi2b in sb_i2 sky130_fd_pr__cap_mim_m3_1 w=13.6 l=13.6
xmsw_i2 sa_i2 band2 sb_i2 vss sky130_fd_pr__nfet_01v8 w=128 l=0.15 nf=32 ad=18.6 as=19.7 pd=137 ps=146
xmdn_sa_i2 sa_i2 band2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmup_sa_i2 sa_i2 band2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=4 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmdn_sb_i2 sb_i2 band2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmup_sb_i2 sb_i2 band2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=4 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xcbi3a ip sa_i3 sky130_fd_pr__cap_mim_m3_1 w=19.2 l=19.2 $ 760 fF per side
xcbi3b in sb_i3 sky130_fd_pr__cap_mim_m3_1 w=19.2 l=19.2
xmsw_i3 sa_i3 band3 sb_i3 vss sky130_fd_pr__nfet_01v8 w=256 l=0.15 nf=64 ad=37.1 as=38.3 pd=275 ps=283
xmdn_sa_i3 sa_i3 band3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmup_sa_i3 sa_i3 band3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=4 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmdn_sb_i3 sb_i3 band3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmup_sb_i3 sb_i3 band3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=4 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xcbq0a qp sa_q0 sky130_fd_pr__cap_mim_m3_1 w=6.8 l=6.8
xcbq0b qn sb_q0 sky130_fd_pr__cap_mim_m3_1 w=6.8 l=6.8
xmsw_q0 sa_q0 band0 sb_q0 vss sky130_fd_pr__nfet_01v8 w=32 l=0.15 nf=8 ad=4.64 as=5.8 pd=34.3 ps=42.9
xmdn_sa_q0 sa_q0 band0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmup_sa_q0 sa_q0 band0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=4 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmdn_sb_q0 sb_q0 band0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmup_sb_q0 sb_q0 band0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=4 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xcbq1a qp sa_q1 sky130_fd_pr__cap_mim_m3_1 w=9.62 l=9.62
xcbq1b qn sb_q1 sky130_fd_pr__cap_mim_m3_1 w=9.62 l=9.62
xmsw_q1 sa_q1 band1 sb_q1 vss sky130_fd_pr__nfet_01v8 w=64 l=0.15 nf=16 ad=9.28 as=10.4 pd=68.6 ps=77.2
xmdn_sa_q1 sa_q1 band1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmup_sa_q1 sa_q1 band1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=4 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmdn_sb_q1 sb_q1 band1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmup_sb_q1 sb_q1 band1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=4 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xcbq2a qp sa_q2 sky130_fd_pr__cap_mim_m3_1 w=13.6 l=13.6
xcbq2b qn sb_q2 sky130_fd_pr__cap_mim_m3_1 w=13.6 l=13.6
xmsw_q2 sa_q2 band2 sb_q2 vss sky130_fd_pr__nfet_01v8 w=128 l=0.15 nf=32 ad=18.6 as=19.7 pd=137 ps=146
xmdn_sa_q2 sa_q2 band2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmup_sa_q2 sa_q2 band2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=4 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmdn_sb_q2 sb_q2 band2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmup_sb_q2 sb_q2 band2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=4 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xcbq3a qp sa_q3 sky130_fd_pr__cap_mim_m3_1 w=19.2 l=19.2
xcbq3b qn sb_q3 sky130_fd_pr__cap_mim_m3_1 w=19.2 l=19.2
xmsw_q3 sa_q3 band3 sb_q3 vss sky130_fd_pr__nfet_01v8 w=256 l=0.15 nf=64 ad=37.1 as=38.3 pd=275 ps=283
xmdn_sa_q3 sa_q3 band3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmup_sa_q3 sa_q3 band3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=4 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmdn_sb_q3 sb_q3 band3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmup_sb_q3 sb_q3 band3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=4 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42

* tank wiring to the coils and loads
cw_ip ip vss 10f $ wire estimate
cw_in in vss 10f $ wire estimate
cw_qp qp vss 10f $ wire estimate
cw_qn qn vss 10f $ wire estimate

.ends qvco_core
