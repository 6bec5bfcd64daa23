* qvco_core, pulsed-bias quadrature LC oscillator core
.subckt qvco_core ip in qp qn vctrl band0 band1 band2 band3 en vbgn vbgp vdd vss

* nmos stacks, int at the tank, ext on the footer rail
* The mid gate takes the other tank's node that falls through the pulse when Q lags I.
* This wiring favours Q lagging I from an I-only kick, but start-up noise still picks the rotation.
xmn_int_ip ip gn_in nm_ip vss sky130_fd_pr__nfet_01v8_lvt w=215 l=0.15 nf=20 ad=31.9 as=31.9 pd=233 ps=233 $ 215 um: 3.4 mA of stack current at 0.46 V peak per node
xmn_mid_ip nm_ip gn_qp ne_ip vss sky130_fd_pr__nfet_01v8_lvt w=107.5 l=0.15 nf=10 ad=15.6 as=17 pd=114 ps=124 $ half the int width: in triode through the pulse, and a lighter load on the Q tank
xmn_ext_ip ne_ip gn_qn nrail vss sky130_fd_pr__nfet_01v8_lvt w=64.5 l=0.15 nf=6 ad=10.1 as=10.1 pd=73.5 ps=73.5 $ 0.3 of the int width: its gate is the Q node that swings fully, so a narrow device still cuts the pulse
xmn_int_in in gn_ip nm_in vss sky130_fd_pr__nfet_01v8_lvt w=215 l=0.15 nf=20 ad=31.9 as=31.9 pd=233 ps=233
xmn_mid_in nm_in gn_qn ne_in vss sky130_fd_pr__nfet_01v8_lvt w=107.5 l=0.15 nf=10 ad=15.6 as=17 pd=114 ps=124
xmn_ext_in ne_in gn_qp nrail vss sky130_fd_pr__nfet_01v8_lvt w=64.5 l=0.15 nf=6 ad=10.1 as=10.1 pd=73.5 ps=73.5
xmn_int_qp qp gn_qn nm_qp vss sky130_fd_pr__nfet_01v8_lvt w=215 l=0.15 nf=20 ad=31.9 as=31.9 pd=233 ps=233
xmn_mid_qp nm_qp gn_in ne_qp vss sky130_fd_pr__nfet_01v8_lvt w=107.5 l=0.15 nf=10 ad=15.6 as=17 pd=114 ps=124
xmn_ext_qp ne_qp gn_ip nrail vss sky130_fd_pr__nfet_01v8_lvt w=64.5 l=0.15 nf=6 ad=10.1 as=10.1 pd=73.5 ps=73.5
xmn_int_qn qn gn_qp nm_qn vss sky130_fd_pr__nfet_01v8_lvt w=215 l=0.15 nf=20 ad=31.9 as=31.9 pd=233 ps=233
xmn_mid_qn nm_qn gn_ip ne_qn vss sky130_fd_pr__nfet_01v8_lvt w=107.5 l=0.15 nf=10 ad=15.6 as=17 pd=114 ps=124
xmn_ext_qn ne_qn gn_in nrail vss sky130_fd_pr__nfet_01v8_lvt w=64.5 l=0.15 nf=6 ad=10.1 as=10.1 pd=73.5 ps=73.5

* pmos stacks, int and mid in their own wells tied to source
* Tying the wells to source removes the body effect that the 0.8 V of pmos headroom cannot afford.
xmp_int_ip ip gp_in pm_ip pm_ip sky130_fd_pr__pfet_01v8 w=225 l=0.15 nf=20 ad=33.4 as=33.4 pd=243 ps=243 $ 225 um: matches the nmos stack current
xmp_mid_ip pm_ip gp_qp pe_ip pe_ip sky130_fd_pr__pfet_01v8 w=112.5 l=0.15 nf=10 ad=16.3 as=17.8 pd=119 ps=130 $ half the int width, as in the nmos stack
xmp_ext_ip pe_ip gp_qn prail vdd sky130_fd_pr__pfet_01v8 w=67.5 l=0.15 nf=6 ad=9.79 as=11.2 pd=71.6 ps=81.8 $ 0.3 of the int width, as in the nmos stack
xmp_int_in in gp_ip pm_in pm_in sky130_fd_pr__pfet_01v8 w=225 l=0.15 nf=20 ad=33.4 as=33.4 pd=243 ps=243
xmp_mid_in pm_in gp_qn pe_in pe_in sky130_fd_pr__pfet_01v8 w=112.5 l=0.15 nf=10 ad=16.3 as=17.8 pd=119 ps=130
xmp_ext_in pe_in gp_qp prail vdd sky130_fd_pr__pfet_01v8 w=67.5 l=0.15 nf=6 ad=9.79 as=11.2 pd=71.6 ps=81.8
xmp_int_qp qp gp_qn pm_qp pm_qp sky130_fd_pr__pfet_01v8 w=225 l=0.15 nf=20 ad=33.4 as=33.4 pd=243 ps=243
xmp_mid_qp pm_qp gp_in pe_qp pe_qp sky130_fd_pr__pfet_01v8 w=112.5 l=0.15 nf=10 ad=16.3 as=17.8 pd=119 ps=130
xmp_ext_qp pe_qp gp_ip prail vdd sky130_fd_pr__pfet_01v8 w=67.5 l=0.15 nf=6 ad=9.79 as=11.2 pd=71.6 ps=81.8
xmp_int_qn qn gp_qp pm_qn pm_qn sky130_fd_pr__pfet_01v8 w=225 l=0.15 nf=20 ad=33.4 as=33.4 pd=243 ps=243
xmp_mid_qn pm_qn gp_ip pe_qn pe_qn sky130_fd_pr__pfet_01v8 w=112.5 l=0.15 nf=10 ad=16.3 as=17.8 pd=119 ps=130
xmp_ext_qn pe_qn gp_in prail vdd sky130_fd_pr__pfet_01v8 w=67.5 l=0.15 nf=6 ad=9.79 as=11.2 pd=71.6 ps=81.8

* gate coupling and bias
xcn_ip_0 ip gn_ip sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ 7.4 pF: about 15 times the 0.48 pF nmos gate net
xcn_ip_1 ip gn_ip sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcn_ip_2 ip gn_ip sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcn_ip_3 ip gn_ip sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xrn_ip vbgn gn_ip vss sky130_fd_pr__res_high_po_0p35 l=9 $ 10 kOhm: 80 ns to settle, under 5 % of the tank loss
xcp_ip_0 ip gp_ip sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ 7.3 pF: about 16 times the 0.46 pF pmos gate net
xcp_ip_1 ip gp_ip sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcp_ip_2 ip gp_ip sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcp_ip_3 ip gp_ip sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xrp_ip vbgp gp_ip vss sky130_fd_pr__res_high_po_0p35 l=9 $ 10 kOhm, as for the nmos gates
xcn_in_0 in gn_in sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcn_in_1 in gn_in sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcn_in_2 in gn_in sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcn_in_3 in gn_in sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xrn_in vbgn gn_in vss sky130_fd_pr__res_high_po_0p35 l=9
xcp_in_0 in gp_in sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcp_in_1 in gp_in sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcp_in_2 in gp_in sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcp_in_3 in gp_in sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xrp_in vbgp gp_in vss sky130_fd_pr__res_high_po_0p35 l=9
xcn_qp_0 qp gn_qp sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcn_qp_1 qp gn_qp sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcn_qp_2 qp gn_qp sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcn_qp_3 qp gn_qp sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xrn_qp vbgn gn_qp vss sky130_fd_pr__res_high_po_0p35 l=9
xcp_qp_0 qp gp_qp sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcp_qp_1 qp gp_qp sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcp_qp_2 qp gp_qp sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcp_qp_3 qp gp_qp sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xrp_qp vbgp gp_qp vss sky130_fd_pr__res_high_po_0p35 l=9
xcn_qn_0 qn gn_qn sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcn_qn_1 qn gn_qn sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcn_qn_2 qn gn_qn sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcn_qn_3 qn gn_qn sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xrn_qn vbgn gn_qn vss sky130_fd_pr__res_high_po_0p35 l=9
xcp_qn_0 qn gp_qn sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcp_qn_1 qn gp_qn sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcp_qn_2 qn gp_qn sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcp_qn_3 qn gp_qn sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xrp_qn vbgp gp_qn vss sky130_fd_pr__res_high_po_0p35 l=9

* enable header and footer
* The stack gates stay on their bias while disabled and only the rails open, so
* nothing but the rails has to move when en rises.
xmen_p enb en vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=9.16 ps=18.3 $ 8 um: switches the headers' 0.9 pF of gate in about 1 ns
xmen_n enb en vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ half the pfet: equal edges
xmhead_ip prail enb vdd vdd sky130_fd_pr__pfet_01v8 w=120 l=0.15 nf=12 ad=17.4 as=20.3 pd=126 ps=147 $ 480 um in four quarters, one beside each stack: 2.4 times the footer for the same drop
xmhead_in prail enb vdd vdd sky130_fd_pr__pfet_01v8 w=120 l=0.15 nf=12 ad=17.4 as=20.3 pd=126 ps=147
xmhead_qp prail enb vdd vdd sky130_fd_pr__pfet_01v8 w=120 l=0.15 nf=12 ad=17.4 as=20.3 pd=126 ps=147
xmhead_qn prail enb vdd vdd sky130_fd_pr__pfet_01v8 w=120 l=0.15 nf=12 ad=17.4 as=20.3 pd=126 ps=147
xcprail_0 prail vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20 $ 3.3 pF: carries the pmos pulses, as the footer's does
xcprail_1 prail vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20
xcprail_2 prail vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20
xcprail_3 prail vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20
xmfoot_ip nrail en vss vss sky130_fd_pr__nfet_01v8 w=50 l=0.15 nf=5 ad=8.7 as=8.7 pd=61.7 ps=61.7 $ 200 um in four quarters: rail at 13 mV mean, 19 mV peak under the pulses
xmfoot_in nrail en vss vss sky130_fd_pr__nfet_01v8 w=50 l=0.15 nf=5 ad=8.7 as=8.7 pd=61.7 ps=61.7
xmfoot_qp nrail en vss vss sky130_fd_pr__nfet_01v8 w=50 l=0.15 nf=5 ad=8.7 as=8.7 pd=61.7 ps=61.7
xmfoot_qn nrail en vss vss sky130_fd_pr__nfet_01v8 w=50 l=0.15 nf=5 ad=8.7 as=8.7 pd=61.7 ps=61.7
xcrail_0 nrail vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20 $ 3.3 pF: carries the nmos pulses so that the footer sees their mean
xcrail_1 nrail vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20
xcrail_2 nrail vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20
xcrail_3 nrail vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20

* varactor bias ladder, taps at 0.86, 0.44 and 0.22 of vdd
* The gate taps sit 0.42 of vdd apart, so one varactor group or the other is on its
* steep part over most of the vctrl window, and a shift of the C-V curve with
* temperature moves Kvco less than a single bias would.
* The ladder has no switch and stays biased while the core is disabled. A tap parked at a
* rail put the varactor gates over the kit's rating at the enable edges, swung by the tank
* while the taps settled. With vctrl near vss the upper group's junctions then carry a few uA
* from vb_sd into vctrl at 125 C, which only lifts an idle vctrl.
xrv_top vdd vb_hi vss sky130_fd_pr__res_high_po_0p35 l=7.4 $ 8.3 kOhm: top of a 60 kOhm ladder, 30 uA
xrv_mid vb_hi vb_lo vss sky130_fd_pr__res_high_po_0p35 l=24 $ 24.8 kOhm: 0.42 of vdd between the gate taps
xrv_bot vb_lo vb_sd vss sky130_fd_pr__res_high_po_0p35 l=12.2 $ 12.8 kOhm: 0.44 of vdd at vb_lo
xrv_foot vb_sd vss vss sky130_fd_pr__res_high_po_0p35 l=12.2 $ 13.1 kOhm: 0.22 of vdd at vb_sd
xcv_hi vb_hi vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20 $ 0.8 pF: holds the taps against the gates' 2f current
xcv_lo vb_lo vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20 $ as the top tap
xcv_sd_0 vb_sd vss sky130_fd_pr__cap_mim_m3_1 w=28 l=28 $ 9.5 pF: holds vb_sd still when vctrl moves the junctions, so vctrl sees a plain capacitance
xcv_sd_1 vb_sd vss sky130_fd_pr__cap_mim_m3_1 w=28 l=28
xcv_sd_2 vb_sd vss sky130_fd_pr__cap_mim_m3_1 w=28 l=28
xcv_sd_3 vb_sd vss sky130_fd_pr__cap_mim_m3_1 w=28 l=28
xcv_sd_4 vb_sd vss sky130_fd_pr__cap_mim_m3_1 w=28 l=28
xcv_sd_5 vb_sd vss sky130_fd_pr__cap_mim_m3_1 w=28 l=28

* varactors, well on vctrl, gates coupled to the tank through MIM
* Source and drain sit below the gate's lowest point so that no inversion layer forms
* under the tank swing. The upper group's go to vb_sd rather than vss, because its gate
* peaks near 1.8 V plus the swing and would see more than the kit's 1.95 V from vss.
* The kit model has a fixed body resistance per instance, so we repeat a 10 um cell.
xcv_ip_lo ip vg_ip_lo sky130_fd_pr__cap_mim_m3_1 w=28 l=28 $ 1.6 pF: 5 times the group's largest C
xrg_ip_lo vb_lo vg_ip_lo vss sky130_fd_pr__res_high_po_0p35 l=18 $ 19 kOhm: 35 ns with the coupling cap, 50 uS of tank loss
xmvar_ip_lo_0 vss vg_ip_lo vss vctrl sky130_fd_pr__pfet_01v8 w=10 l=0.35 nf=1 ad=2.9 as=2.9 pd=20.6 ps=20.6 $ 14 x 10 um a group, two groups a node: Kvco near 150 MHz/V at 4.0 GHz with the 1.02 nH coil
xmvar_ip_lo_1 vss vg_ip_lo vss vctrl sky130_fd_pr__pfet_01v8 w=10 l=0.35 nf=1 ad=2.9 as=2.9 pd=20.6 ps=20.6
xmvar_ip_lo_2 vss vg_ip_lo vss vctrl sky130_fd_pr__pfet_01v8 w=10 l=0.35 nf=1 ad=2.9 as=2.9 pd=20.6 ps=20.6
xmvar_ip_lo_3 vss vg_ip_lo vss vctrl sky130_fd_pr__pfet_01v8 w=10 l=0.35 nf=1 ad=2.9 as=2.9 pd=20.6 ps=20.6
xmvar_ip_lo_4 vss vg_ip_lo vss vctrl sky130_fd_pr__pfet_01v8 w=10 l=0.35 nf=1 ad=2.9 as=2.9 pd=20.6 ps=20.6
xmvar_ip_lo_5 vss vg_ip_lo vss vctrl sky130_fd_pr__pfet_01v8 w=10 l=0.35 nf=1 ad=2.9 as=2.9 pd=20.6 ps=20.6
xmvar_ip_lo_6 vss vg_ip_lo vss vctrl sky130_fd_pr__pfet_01v8 w=10 l=0.35 nf=1 ad=2.9 as=2.9 pd=20.6 ps=20.6
xmvar_ip_lo_7 vss vg_ip_lo vss vctrl sky130_fd_pr__pfet_01v8 w=10 l=0.35 nf=1 ad=2.9 as=2.9 pd=20.6 ps=20.6
xmvar_ip_lo_8 vss vg_ip_lo vss vctrl sky130_fd_pr__pfet_01v8 w=10 l=0.35 nf=1 ad=2.9 as=2.9 pd=20.6 ps=20.6
xmvar_ip_lo_9 vss vg_ip_lo vss vctrl sky130_fd_pr__pfet_01v8 w=10 l=0.35 nf=1 ad=2.9 as=2.9 pd=20.6 ps=20.6
xmvar_ip_lo_10 vss vg_ip_lo vss vctrl sky130_fd_pr__pfet_01v8 w=10 l=0.35 nf=1 ad=2.9 as=2.9 pd=20.6 ps=20.6
xmvar_ip_lo_11 vss vg_ip_lo vss vctrl sky130_fd_pr__pfet_01v8 w=10 l=0.35 nf=1 ad=2.9 as=2.9 pd=20.6 ps=20.6
xmvar_ip_lo_12 vss vg_ip_lo vss vctrl sky130_fd_pr__pfet_01v8 w=10 l=0.35 nf=1 ad=2.9 as=2.9 pd=20.6 ps=20.6
xmvar_ip_lo_13 vss vg_ip_lo vss vctrl sky130_fd_pr__pfet_01v8 w=10 l=0.35 nf=1 ad=2.9 as=2.9 pd=20.6 ps=20.6
xcv_ip_hi ip vg_ip_hi sky130_fd_pr__cap_mim_m3_1 w=28 l=28
xrg_ip_hi vb_hi vg_ip_hi vss sky130_fd_pr__res_high_po_0p35 l=18
xmvar_ip_hi_0 vb_sd vg_ip_hi vb_sd vctrl sky130_fd_pr__pfet_01v8 w=10 l=0.35 nf=1 ad=2.9 as=2.9 pd=20.6 ps=20.6 $ as the lower group
xmvar_ip_hi_1 vb_sd vg_ip_hi vb_sd vctrl sky130_fd_pr__pfet_01v8 w=10 l=0.35 nf=1 ad=2.9 as=2.9 pd=20.6 ps=20.6
xmvar_ip_hi_2 vb_sd vg_ip_hi vb_sd vctrl sky130_fd_pr__pfet_01v8 w=10 l=0.35 nf=1 ad=2.9 as=2.9 pd=20.6 ps=20.6
xmvar_ip_hi_3 vb_sd vg_ip_hi vb_sd vctrl sky130_fd_pr__pfet_01v8 w=10 l=0.35 nf=1 ad=2.9 as=2.9 pd=20.6 ps=20.6
xmvar_ip_hi_4 vb_sd vg_ip_hi vb_sd vctrl sky130_fd_pr__pfet_01v8 w=10 l=0.35 nf=1 ad=2.9 as=2.9 pd=20.6 ps=20.6
xmvar_ip_hi_5 vb_sd vg_ip_hi vb_sd vctrl sky130_fd_pr__pfet_01v8 w=10 l=0.35 nf=1 ad=2.9 as=2.9 pd=20.6 ps=20.6
xmvar_ip_hi_6 vb_sd vg_ip_hi vb_sd vctrl sky130_fd_pr__pfet_01v8 w=10 l=0.35 nf=1 ad=2.9 as=2.9 pd=20.6 ps=20.6
xmvar_ip_hi_7 vb_sd vg_ip_hi vb_sd vctrl sky130_fd_pr__pfet_01v8 w=10 l=0.35 nf=1 ad=2.9 as=2.9 pd=20.6 ps=20.6
xmvar_ip_hi_8 vb_sd vg_ip_hi vb_sd vctrl sky130_fd_pr__pfet_01v8 w=10 l=0.35 nf=1 ad=2.9 as=2.9 pd=20.6 ps=20.6
xmvar_ip_hi_9 vb_sd vg_ip_hi vb_sd vctrl sky130_fd_pr__pfet_01v8 w=10 l=0.35 nf=1 ad=2.9 as=2.9 pd=20.6 ps=20.6
xmvar_ip_hi_10 vb_sd vg_ip_hi vb_sd vctrl sky130_fd_pr__pfet_01v8 w=10 l=0.35 nf=1 ad=2.9 as=2.9 pd=20.6 ps=20.6
xmvar_ip_hi_11 vb_sd vg_ip_hi vb_sd vctrl sky130_fd_pr__pfet_01v8 w=10 l=0.35 nf=1 ad=2.9 as=2.9 pd=20.6 ps=20.6
xmvar_ip_hi_12 vb_sd vg_ip_hi vb_sd vctrl sky130_fd_pr__pfet_01v8 w=10 l=0.35 nf=1 ad=2.9 as=2.9 pd=20.6 ps=20.6
xmvar_ip_hi_13 vb_sd vg_ip_hi vb_sd vctrl sky130_fd_pr__pfet_01v8 w=10 l=0.35 nf=1 ad=2.9 as=2.9 pd=20.6 ps=20.6
xcv_in_lo in vg_in_lo sky130_fd_pr__cap_mim_m3_1 w=28 l=28
xrg_in_lo vb_lo vg_in_lo vss sky130_fd_pr__res_high_po_0p35 l=18
xmvar_in_lo_0 vss vg_in_lo vss vctrl sky130_fd_pr__pfet_01v8 w=10 l=0.35 nf=1 ad=2.9 as=2.9 pd=20.6 ps=20.6
xmvar_in_lo_1 vss vg_in_lo vss vctrl sky130_fd_pr__pfet_01v8 w=10 l=0.35 nf=1 ad=2.9 as=2.9 pd=20.6 ps=20.6
xmvar_in_lo_2 vss vg_in_lo vss vctrl sky130_fd_pr__pfet_01v8 w=10 l=0.35 nf=1 ad=2.9 as=2.9 pd=20.6 ps=20.6
xmvar_in_lo_3 vss vg_in_lo vss vctrl sky130_fd_pr__pfet_01v8 w=10 l=0.35 nf=1 ad=2.9 as=2.9 pd=20.6 ps=20.6
xmvar_in_lo_4 vss vg_in_lo vss vctrl sky130_fd_pr__pfet_01v8 w=10 l=0.35 nf=1 ad=2.9 as=2.9 pd=20.6 ps=20.6
xmvar_in_lo_5 vss vg_in_lo vss vctrl sky130_fd_pr__pfet_01v8 w=10 l=0.35 nf=1 ad=2.9 as=2.9 pd=20.6 ps=20.6
xmvar_in_lo_6 vss vg_in_lo vss vctrl sky130_fd_pr__pfet_01v8 w=10 l=0.35 nf=1 ad=2.9 as=2.9 pd=20.6 ps=20.6
xmvar_in_lo_7 vss vg_in_lo vss vctrl sky130_fd_pr__pfet_01v8 w=10 l=0.35 nf=1 ad=2.9 as=2.9 pd=20.6 ps=20.6
xmvar_in_lo_8 vss vg_in_lo vss vctrl sky130_fd_pr__pfet_01v8 w=10 l=0.35 nf=1 ad=2.9 as=2.9 pd=20.6 ps=20.6
xmvar_in_lo_9 vss vg_in_lo vss vctrl sky130_fd_pr__pfet_01v8 w=10 l=0.35 nf=1 ad=2.9 as=2.9 pd=20.6 ps=20.6
xmvar_in_lo_10 vss vg_in_lo vss vctrl sky130_fd_pr__pfet_01v8 w=10 l=0.35 nf=1 ad=2.9 as=2.9 pd=20.6 ps=20.6
xmvar_in_lo_11 vss vg_in_lo vss vctrl sky130_fd_pr__pfet_01v8 w=10 l=0.35 nf=1 ad=2.9 as=2.9 pd=20.6 ps=20.6
xmvar_in_lo_12 vss vg_in_lo vss vctrl sky130_fd_pr__pfet_01v8 w=10 l=0.35 nf=1 ad=2.9 as=2.9 pd=20.6 ps=20.6
xmvar_in_lo_13 vss vg_in_lo vss vctrl sky130_fd_pr__pfet_01v8 w=10 l=0.35 nf=1 ad=2.9 as=2.9 pd=20.6 ps=20.6
xcv_in_hi in vg_in_hi sky130_fd_pr__cap_mim_m3_1 w=28 l=28
xrg_in_hi vb_hi vg_in_hi vss sky130_fd_pr__res_high_po_0p35 l=18
xmvar_in_hi_0 vb_sd vg_in_hi vb_sd vctrl sky130_fd_pr__pfet_01v8 w=10 l=0.35 nf=1 ad=2.9 as=2.9 pd=20.6 ps=20.6
xmvar_in_hi_1 vb_sd vg_in_hi vb_sd vctrl sky130_fd_pr__pfet_01v8 w=10 l=0.35 nf=1 ad=2.9 as=2.9 pd=20.6 ps=20.6
xmvar_in_hi_2 vb_sd vg_in_hi vb_sd vctrl sky130_fd_pr__pfet_01v8 w=10 l=0.35 nf=1 ad=2.9 as=2.9 pd=20.6 ps=20.6
xmvar_in_hi_3 vb_sd vg_in_hi vb_sd vctrl sky130_fd_pr__pfet_01v8 w=10 l=0.35 nf=1 ad=2.9 as=2.9 pd=20.6 ps=20.6
xmvar_in_hi_4 vb_sd vg_in_hi vb_sd vctrl sky130_fd_pr__pfet_01v8 w=10 l=0.35 nf=1 ad=2.9 as=2.9 pd=20.6 ps=20.6
xmvar_in_hi_5 vb_sd vg_in_hi vb_sd vctrl sky130_fd_pr__pfet_01v8 w=10 l=0.35 nf=1 ad=2.9 as=2.9 pd=20.6 ps=20.6
xmvar_in_hi_6 vb_sd vg_in_hi vb_sd vctrl sky130_fd_pr__pfet_01v8 w=10 l=0.35 nf=1 ad=2.9 as=2.9 pd=20.6 ps=20.6
xmvar_in_hi_7 vb_sd vg_in_hi vb_sd vctrl sky130_fd_pr__pfet_01v8 w=10 l=0.35 nf=1 ad=2.9 as=2.9 pd=20.6 ps=20.6
xmvar_in_hi_8 vb_sd vg_in_hi vb_sd vctrl sky130_fd_pr__pfet_01v8 w=10 l=0.35 nf=1 ad=2.9 as=2.9 pd=20.6 ps=20.6
xmvar_in_hi_9 vb_sd vg_in_hi vb_sd vctrl sky130_fd_pr__pfet_01v8 w=10 l=0.35 nf=1 ad=2.9 as=2.9 pd=20.6 ps=20.6
xmvar_in_hi_10 vb_sd vg_in_hi vb_sd vctrl sky130_fd_pr__pfet_01v8 w=10 l=0.35 nf=1 ad=2.9 as=2.9 pd=20.6 ps=20.6
xmvar_in_hi_11 vb_sd vg_in_hi vb_sd vctrl sky130_fd_pr__pfet_01v8 w=10 l=0.35 nf=1 ad=2.9 as=2.9 pd=20.6 ps=20.6
xmvar_in_hi_12 vb_sd vg_in_hi vb_sd vctrl sky130_fd_pr__pfet_01v8 w=10 l=0.35 nf=1 ad=2.9 as=2.9 pd=20.6 ps=20.6
xmvar_in_hi_13 vb_sd vg_in_hi vb_sd vctrl sky130_fd_pr__pfet_01v8 w=10 l=0.35 nf=1 ad=2.9 as=2.9 pd=20.6 ps=20.6
xcv_qp_lo qp vg_qp_lo sky130_fd_pr__cap_mim_m3_1 w=28 l=28
xrg_qp_lo vb_lo vg_qp_lo vss sky130_fd_pr__res_high_po_0p35 l=18
xmvar_qp_lo_0 vss vg_qp_lo vss vctrl sky130_fd_pr__pfet_01v8 w=10 l=0.35 nf=1 ad=2.9 as=2.9 pd=20.6 ps=20.6
xmvar_qp_lo_1 vss vg_qp_lo vss vctrl sky130_fd_pr__pfet_01v8 w=10 l=0.35 nf=1 ad=2.9 as=2.9 pd=20.6 ps=20.6
xmvar_qp_lo_2 vss vg_qp_lo vss vctrl sky130_fd_pr__pfet_01v8 w=10 l=0.35 nf=1 ad=2.9 as=2.9 pd=20.6 ps=20.6
xmvar_qp_lo_3 vss vg_qp_lo vss vctrl sky130_fd_pr__pfet_01v8 w=10 l=0.35 nf=1 ad=2.9 as=2.9 pd=20.6 ps=20.6
xmvar_qp_lo_4 vss vg_qp_lo vss vctrl sky130_fd_pr__pfet_01v8 w=10 l=0.35 nf=1 ad=2.9 as=2.9 pd=20.6 ps=20.6
xmvar_qp_lo_5 vss vg_qp_lo vss vctrl sky130_fd_pr__pfet_01v8 w=10 l=0.35 nf=1 ad=2.9 as=2.9 pd=20.6 ps=20.6
xmvar_qp_lo_6 vss vg_qp_lo vss vctrl sky130_fd_pr__pfet_01v8 w=10 l=0.35 nf=1 ad=2.9 as=2.9 pd=20.6 ps=20.6
xmvar_qp_lo_7 vss vg_qp_lo vss vctrl sky130_fd_pr__pfet_01v8 w=10 l=0.35 nf=1 ad=2.9 as=2.9 pd=20.6 ps=20.6
xmvar_qp_lo_8 vss vg_qp_lo vss vctrl sky130_fd_pr__pfet_01v8 w=10 l=0.35 nf=1 ad=2.9 as=2.9 pd=20.6 ps=20.6
xmvar_qp_lo_9 vss vg_qp_lo vss vctrl sky130_fd_pr__pfet_01v8 w=10 l=0.35 nf=1 ad=2.9 as=2.9 pd=20.6 ps=20.6
xmvar_qp_lo_10 vss vg_qp_lo vss vctrl sky130_fd_pr__pfet_01v8 w=10 l=0.35 nf=1 ad=2.9 as=2.9 pd=20.6 ps=20.6
xmvar_qp_lo_11 vss vg_qp_lo vss vctrl sky130_fd_pr__pfet_01v8 w=10 l=0.35 nf=1 ad=2.9 as=2.9 pd=20.6 ps=20.6
xmvar_qp_lo_12 vss vg_qp_lo vss vctrl sky130_fd_pr__pfet_01v8 w=10 l=0.35 nf=1 ad=2.9 as=2.9 pd=20.6 ps=20.6
xmvar_qp_lo_13 vss vg_qp_lo vss vctrl sky130_fd_pr__pfet_01v8 w=10 l=0.35 nf=1 ad=2.9 as=2.9 pd=20.6 ps=20.6
xcv_qp_hi qp vg_qp_hi sky130_fd_pr__cap_mim_m3_1 w=28 l=28
xrg_qp_hi vb_hi vg_qp_hi vss sky130_fd_pr__res_high_po_0p35 l=18
xmvar_qp_hi_0 vb_sd vg_qp_hi vb_sd vctrl sky130_fd_pr__pfet_01v8 w=10 l=0.35 nf=1 ad=2.9 as=2.9 pd=20.6 ps=20.6
xmvar_qp_hi_1 vb_sd vg_qp_hi vb_sd vctrl sky130_fd_pr__pfet_01v8 w=10 l=0.35 nf=1 ad=2.9 as=2.9 pd=20.6 ps=20.6
xmvar_qp_hi_2 vb_sd vg_qp_hi vb_sd vctrl sky130_fd_pr__pfet_01v8 w=10 l=0.35 nf=1 ad=2.9 as=2.9 pd=20.6 ps=20.6
xmvar_qp_hi_3 vb_sd vg_qp_hi vb_sd vctrl sky130_fd_pr__pfet_01v8 w=10 l=0.35 nf=1 ad=2.9 as=2.9 pd=20.6 ps=20.6
xmvar_qp_hi_4 vb_sd vg_qp_hi vb_sd vctrl sky130_fd_pr__pfet_01v8 w=10 l=0.35 nf=1 ad=2.9 as=2.9 pd=20.6 ps=20.6
xmvar_qp_hi_5 vb_sd vg_qp_hi vb_sd vctrl sky130_fd_pr__pfet_01v8 w=10 l=0.35 nf=1 ad=2.9 as=2.9 pd=20.6 ps=20.6
xmvar_qp_hi_6 vb_sd vg_qp_hi vb_sd vctrl sky130_fd_pr__pfet_01v8 w=10 l=0.35 nf=1 ad=2.9 as=2.9 pd=20.6 ps=20.6
xmvar_qp_hi_7 vb_sd vg_qp_hi vb_sd vctrl sky130_fd_pr__pfet_01v8 w=10 l=0.35 nf=1 ad=2.9 as=2.9 pd=20.6 ps=20.6
xmvar_qp_hi_8 vb_sd vg_qp_hi vb_sd vctrl sky130_fd_pr__pfet_01v8 w=10 l=0.35 nf=1 ad=2.9 as=2.9 pd=20.6 ps=20.6
xmvar_qp_hi_9 vb_sd vg_qp_hi vb_sd vctrl sky130_fd_pr__pfet_01v8 w=10 l=0.35 nf=1 ad=2.9 as=2.9 pd=20.6 ps=20.6
xmvar_qp_hi_10 vb_sd vg_qp_hi vb_sd vctrl sky130_fd_pr__pfet_01v8 w=10 l=0.35 nf=1 ad=2.9 as=2.9 pd=20.6 ps=20.6
xmvar_qp_hi_11 vb_sd vg_qp_hi vb_sd vctrl sky130_fd_pr__pfet_01v8 w=10 l=0.35 nf=1 ad=2.9 as=2.9 pd=20.6 ps=20.6
xmvar_qp_hi_12 vb_sd vg_qp_hi vb_sd vctrl sky130_fd_pr__pfet_01v8 w=10 l=0.35 nf=1 ad=2.9 as=2.9 pd=20.6 ps=20.6
xmvar_qp_hi_13 vb_sd vg_qp_hi vb_sd vctrl sky130_fd_pr__pfet_01v8 w=10 l=0.35 nf=1 ad=2.9 as=2.9 pd=20.6 ps=20.6
xcv_qn_lo qn vg_qn_lo sky130_fd_pr__cap_mim_m3_1 w=28 l=28
xrg_qn_lo vb_lo vg_qn_lo vss sky130_fd_pr__res_high_po_0p35 l=18
xmvar_qn_lo_0 vss vg_qn_lo vss vctrl sky130_fd_pr__pfet_01v8 w=10 l=0.35 nf=1 ad=2.9 as=2.9 pd=20.6 ps=20.6
xmvar_qn_lo_1 vss vg_qn_lo vss vctrl sky130_fd_pr__pfet_01v8 w=10 l=0.35 nf=1 ad=2.9 as=2.9 pd=20.6 ps=20.6
xmvar_qn_lo_2 vss vg_qn_lo vss vctrl sky130_fd_pr__pfet_01v8 w=10 l=0.35 nf=1 ad=2.9 as=2.9 pd=20.6 ps=20.6
xmvar_qn_lo_3 vss vg_qn_lo vss vctrl sky130_fd_pr__pfet_01v8 w=10 l=0.35 nf=1 ad=2.9 as=2.9 pd=20.6 ps=20.6
xmvar_qn_lo_4 vss vg_qn_lo vss vctrl sky130_fd_pr__pfet_01v8 w=10 l=0.35 nf=1 ad=2.9 as=2.9 pd=20.6 ps=20.6
xmvar_qn_lo_5 vss vg_qn_lo vss vctrl sky130_fd_pr__pfet_01v8 w=10 l=0.35 nf=1 ad=2.9 as=2.9 pd=20.6 ps=20.6
xmvar_qn_lo_6 vss vg_qn_lo vss vctrl sky130_fd_pr__pfet_01v8 w=10 l=0.35 nf=1 ad=2.9 as=2.9 pd=20.6 ps=20.6
xmvar_qn_lo_7 vss vg_qn_lo vss vctrl sky130_fd_pr__pfet_01v8 w=10 l=0.35 nf=1 ad=2.9 as=2.9 pd=20.6 ps=20.6
xmvar_qn_lo_8 vss vg_qn_lo vss vctrl sky130_fd_pr__pfet_01v8 w=10 l=0.35 nf=1 ad=2.9 as=2.9 pd=20.6 ps=20.6
xmvar_qn_lo_9 vss vg_qn_lo vss vctrl sky130_fd_pr__pfet_01v8 w=10 l=0.35 nf=1 ad=2.9 as=2.9 pd=20.6 ps=20.6
xmvar_qn_lo_10 vss vg_qn_lo vss vctrl sky130_fd_pr__pfet_01v8 w=10 l=0.35 nf=1 ad=2.9 as=2.9 pd=20.6 ps=20.6
xmvar_qn_lo_11 vss vg_qn_lo vss vctrl sky130_fd_pr__pfet_01v8 w=10 l=0.35 nf=1 ad=2.9 as=2.9 pd=20.6 ps=20.6
xmvar_qn_lo_12 vss vg_qn_lo vss vctrl sky130_fd_pr__pfet_01v8 w=10 l=0.35 nf=1 ad=2.9 as=2.9 pd=20.6 ps=20.6
xmvar_qn_lo_13 vss vg_qn_lo vss vctrl sky130_fd_pr__pfet_01v8 w=10 l=0.35 nf=1 ad=2.9 as=2.9 pd=20.6 ps=20.6
xcv_qn_hi qn vg_qn_hi sky130_fd_pr__cap_mim_m3_1 w=28 l=28
xrg_qn_hi vb_hi vg_qn_hi vss sky130_fd_pr__res_high_po_0p35 l=18
xmvar_qn_hi_0 vb_sd vg_qn_hi vb_sd vctrl sky130_fd_pr__pfet_01v8 w=10 l=0.35 nf=1 ad=2.9 as=2.9 pd=20.6 ps=20.6
xmvar_qn_hi_1 vb_sd vg_qn_hi vb_sd vctrl sky130_fd_pr__pfet_01v8 w=10 l=0.35 nf=1 ad=2.9 as=2.9 pd=20.6 ps=20.6
xmvar_qn_hi_2 vb_sd vg_qn_hi vb_sd vctrl sky130_fd_pr__pfet_01v8 w=10 l=0.35 nf=1 ad=2.9 as=2.9 pd=20.6 ps=20.6
xmvar_qn_hi_3 vb_sd vg_qn_hi vb_sd vctrl sky130_fd_pr__pfet_01v8 w=10 l=0.35 nf=1 ad=2.9 as=2.9 pd=20.6 ps=20.6
xmvar_qn_hi_4 vb_sd vg_qn_hi vb_sd vctrl sky130_fd_pr__pfet_01v8 w=10 l=0.35 nf=1 ad=2.9 as=2.9 pd=20.6 ps=20.6
xmvar_qn_hi_5 vb_sd vg_qn_hi vb_sd vctrl sky130_fd_pr__pfet_01v8 w=10 l=0.35 nf=1 ad=2.9 as=2.9 pd=20.6 ps=20.6
xmvar_qn_hi_6 vb_sd vg_qn_hi vb_sd vctrl sky130_fd_pr__pfet_01v8 w=10 l=0.35 nf=1 ad=2.9 as=2.9 pd=20.6 ps=20.6
xmvar_qn_hi_7 vb_sd vg_qn_hi vb_sd vctrl sky130_fd_pr__pfet_01v8 w=10 l=0.35 nf=1 ad=2.9 as=2.9 pd=20.6 ps=20.6
xmvar_qn_hi_8 vb_sd vg_qn_hi vb_sd vctrl sky130_fd_pr__pfet_01v8 w=10 l=0.35 nf=1 ad=2.9 as=2.9 pd=20.6 ps=20.6
xmvar_qn_hi_9 vb_sd vg_qn_hi vb_sd vctrl sky130_fd_pr__pfet_01v8 w=10 l=0.35 nf=1 ad=2.9 as=2.9 pd=20.6 ps=20.6
xmvar_qn_hi_10 vb_sd vg_qn_hi vb_sd vctrl sky130_fd_pr__pfet_01v8 w=10 l=0.35 nf=1 ad=2.9 as=2.9 pd=20.6 ps=20.6
xmvar_qn_hi_11 vb_sd vg_qn_hi vb_sd vctrl sky130_fd_pr__pfet_01v8 w=10 l=0.35 nf=1 ad=2.9 as=2.9 pd=20.6 ps=20.6
xmvar_qn_hi_12 vb_sd vg_qn_hi vb_sd vctrl sky130_fd_pr__pfet_01v8 w=10 l=0.35 nf=1 ad=2.9 as=2.9 pd=20.6 ps=20.6
xmvar_qn_hi_13 vb_sd vg_qn_hi vb_sd vctrl sky130_fd_pr__pfet_01v8 w=10 l=0.35 nf=1 ad=2.9 as=2.9 pd=20.6 ps=20.6

* switched banks, differential switch between the two halves
* A switched-out bank node follows most of the tank swing through its capacitor, so its pull-up
* goes to the tank node rather than vdd. From vdd it peaked at 2.4 V, over the kit's rating.
* A well on vdd also stood 1.96 V over a switched-in node at fast, so the well is on the tank.
xcbi0a ip sa_i0 sky130_fd_pr__cap_mim_m3_1 w=6.58 l=6.58 $ 91 fF per side: about 38 MHz a step at 4.0 GHz with the 1.02 nH coil
xcbi0b in sb_i0 sky130_fd_pr__cap_mim_m3_1 w=6.58 l=6.58
xmsw_i0a sa_i0 band0 sb_i0 vss sky130_fd_pr__nfet_01v8 w=13.44 l=0.15 nf=1 ad=3.898 as=3.898 pd=27.46 ps=27.46 $ 26.9 um in two equal halves astride the axis: switched-in Q near 36
xmsw_i0b sb_i0 band0 sa_i0 vss sky130_fd_pr__nfet_01v8 w=13.44 l=0.15 nf=1 ad=3.898 as=3.898 pd=27.46 ps=27.46
xmdn_sa_i0 sa_i0 band0 vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.5 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ 1.5 um at l=0.5: holds a switched-in bank node at vss through the tank's common-mode steps at the enable edges
xmup_sa_i0 sa_i0 band0 ip ip sky130_fd_pr__pfet_01v8 w=0.42 l=4 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ holds the switched-out node at the tank's common mode; its well on the tank too, since a switched-in node dips below vss
xmdn_sb_i0 sb_i0 band0 vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.5 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
xmup_sb_i0 sb_i0 band0 in in sky130_fd_pr__pfet_01v8 w=0.42 l=4 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xcbi1a ip sa_i1 sky130_fd_pr__cap_mim_m3_1 w=9.25 l=9.25 $ 177 fF per side
xcbi1b in sb_i1 sky130_fd_pr__cap_mim_m3_1 w=9.25 l=9.25
xmsw_i1a sa_i1 band1 sb_i1 vss sky130_fd_pr__nfet_01v8 w=26.88 l=0.15 nf=2 ad=3.898 as=7.795 pd=27.46 ps=54.92
xmsw_i1b sb_i1 band1 sa_i1 vss sky130_fd_pr__nfet_01v8 w=26.88 l=0.15 nf=2 ad=3.898 as=7.795 pd=27.46 ps=54.92
xmdn_sa_i1 sa_i1 band1 vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.5 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
xmup_sa_i1 sa_i1 band1 ip ip sky130_fd_pr__pfet_01v8 w=0.42 l=4 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmdn_sb_i1 sb_i1 band1 vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.5 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
xmup_sb_i1 sb_i1 band1 in in sky130_fd_pr__pfet_01v8 w=0.42 l=4 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xcbi2a ip sa_i2 sky130_fd_pr__cap_mim_m3_1 w=13.03 l=13.03 $ 347 fF per side
xcbi2b in sb_i2 sky130_fd_pr__cap_mim_m3_1 w=13.03 l=13.03
xmsw_i2a sa_i2 band2 sb_i2 vss sky130_fd_pr__nfet_01v8 w=53.76 l=0.15 nf=4 ad=7.795 as=11.693 pd=54.92 ps=82.38
xmsw_i2b sb_i2 band2 sa_i2 vss sky130_fd_pr__nfet_01v8 w=53.76 l=0.15 nf=4 ad=7.795 as=11.693 pd=54.92 ps=82.38
xmdn_sa_i2 sa_i2 band2 vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.5 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
xmup_sa_i2 sa_i2 band2 ip ip sky130_fd_pr__pfet_01v8 w=0.42 l=4 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmdn_sb_i2 sb_i2 band2 vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.5 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
xmup_sb_i2 sb_i2 band2 in in sky130_fd_pr__pfet_01v8 w=0.42 l=4 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xcbi3a ip sa_i3 sky130_fd_pr__cap_mim_m3_1 w=18.50 l=18.50 $ 696 fF per side
xcbi3b in sb_i3 sky130_fd_pr__cap_mim_m3_1 w=18.50 l=18.50
xmsw_i3a sa_i3 band3 sb_i3 vss sky130_fd_pr__nfet_01v8 w=107.52 l=0.15 nf=8 ad=15.59 as=19.488 pd=109.84 ps=137.3
xmsw_i3b sb_i3 band3 sa_i3 vss sky130_fd_pr__nfet_01v8 w=107.52 l=0.15 nf=8 ad=15.59 as=19.488 pd=109.84 ps=137.3
xmdn_sa_i3 sa_i3 band3 vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.5 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
xmup_sa_i3 sa_i3 band3 ip ip sky130_fd_pr__pfet_01v8 w=0.42 l=4 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmdn_sb_i3 sb_i3 band3 vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.5 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
xmup_sb_i3 sb_i3 band3 in in sky130_fd_pr__pfet_01v8 w=0.42 l=4 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xcbq0a qp sa_q0 sky130_fd_pr__cap_mim_m3_1 w=6.58 l=6.58
xcbq0b qn sb_q0 sky130_fd_pr__cap_mim_m3_1 w=6.58 l=6.58
xmsw_q0a sa_q0 band0 sb_q0 vss sky130_fd_pr__nfet_01v8 w=13.44 l=0.15 nf=1 ad=3.898 as=3.898 pd=27.46 ps=27.46 
xmsw_q0b sb_q0 band0 sa_q0 vss sky130_fd_pr__nfet_01v8 w=13.44 l=0.15 nf=1 ad=3.898 as=3.898 pd=27.46 ps=27.46
xmdn_sa_q0 sa_q0 band0 vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.5 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
xmup_sa_q0 sa_q0 band0 qp qp sky130_fd_pr__pfet_01v8 w=0.42 l=4 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmdn_sb_q0 sb_q0 band0 vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.5 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
xmup_sb_q0 sb_q0 band0 qn qn sky130_fd_pr__pfet_01v8 w=0.42 l=4 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xcbq1a qp sa_q1 sky130_fd_pr__cap_mim_m3_1 w=9.25 l=9.25
xcbq1b qn sb_q1 sky130_fd_pr__cap_mim_m3_1 w=9.25 l=9.25
xmsw_q1a sa_q1 band1 sb_q1 vss sky130_fd_pr__nfet_01v8 w=26.88 l=0.15 nf=2 ad=3.898 as=7.795 pd=27.46 ps=54.92
xmsw_q1b sb_q1 band1 sa_q1 vss sky130_fd_pr__nfet_01v8 w=26.88 l=0.15 nf=2 ad=3.898 as=7.795 pd=27.46 ps=54.92
xmdn_sa_q1 sa_q1 band1 vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.5 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
xmup_sa_q1 sa_q1 band1 qp qp sky130_fd_pr__pfet_01v8 w=0.42 l=4 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmdn_sb_q1 sb_q1 band1 vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.5 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
xmup_sb_q1 sb_q1 band1 qn qn sky130_fd_pr__pfet_01v8 w=0.42 l=4 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xcbq2a qp sa_q2 sky130_fd_pr__cap_mim_m3_1 w=13.03 l=13.03
xcbq2b qn sb_q2 sky130_fd_pr__cap_mim_m3_1 w=13.03 l=13.03
xmsw_q2a sa_q2 band2 sb_q2 vss sky130_fd_pr__nfet_01v8 w=53.76 l=0.15 nf=4 ad=7.795 as=11.693 pd=54.92 ps=82.38
xmsw_q2b sb_q2 band2 sa_q2 vss sky130_fd_pr__nfet_01v8 w=53.76 l=0.15 nf=4 ad=7.795 as=11.693 pd=54.92 ps=82.38
xmdn_sa_q2 sa_q2 band2 vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.5 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
xmup_sa_q2 sa_q2 band2 qp qp sky130_fd_pr__pfet_01v8 w=0.42 l=4 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmdn_sb_q2 sb_q2 band2 vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.5 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
xmup_sb_q2 sb_q2 band2 qn qn sky130_fd_pr__pfet_01v8 w=0.42 l=4 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xcbq3a qp sa_q3 sky130_fd_pr__cap_mim_m3_1 w=18.50 l=18.50
xcbq3b qn sb_q3 sky130_fd_pr__cap_mim_m3_1 w=18.50 l=18.50
xmsw_q3a sa_q3 band3 sb_q3 vss sky130_fd_pr__nfet_01v8 w=107.52 l=0.15 nf=8 ad=15.59 as=19.488 pd=109.84 ps=137.3
xmsw_q3b sb_q3 band3 sa_q3 vss sky130_fd_pr__nfet_01v8 w=107.52 l=0.15 nf=8 ad=15.59 as=19.488 pd=109.84 ps=137.3
xmdn_sa_q3 sa_q3 band3 vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.5 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
xmup_sa_q3 sa_q3 band3 qp qp sky130_fd_pr__pfet_01v8 w=0.42 l=4 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmdn_sb_q3 sb_q3 band3 vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.5 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
xmup_sb_q3 sb_q3 band3 qn qn sky130_fd_pr__pfet_01v8 w=0.42 l=4 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42

* tank wiring to the coils and loads

.ends qvco_core
