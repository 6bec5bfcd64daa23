* rotation_detect: CML master-slave latch with CMOS readout
.subckt rotation_detect ckp ckn dp dn q_leads en vbn vdd vss

* enable decode
xen_p enb en vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ twice minimum, enb also drives the seven tail parks
xen_n enb en vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ half the pfet

* clock preamp
* The clock and the data pass through identical preamps, so the two inputs
* load their div_input copies alike, enabled or not.
xpck_p ckbn ckp pck_s vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpck_n ckbp ckn pck_s vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* The tail gates stay on vbn and en opens the tail drains instead. Switching the
* gates dumped their charge onto vbn, which every CML block shares, and on the
* bench bias vbn took more than 10 ns to recover.
* 10 um at l=0.5: 0.2 mA
xpck_t_en pck_s en pck_s_t vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpck_t pck_s_t vbn vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.5 nf=2 ad=1.45 as=2.9 pd=11.2 ps=16.8
* While en is low nothing else holds the tail drain, and the falling vbn at a bias
* turn-off pulled it to -0.36 V through the tail's gate-drain capacitance, which put
* 1.99 V across the open switch above it. Each tail drain is parked on vss instead.
xpck_park pck_s_t enb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ minimum, it only carries the coupled charge
* 2 kohm: 0.4 V at 0.2 mA
xpck_rp vdd ckbp vss sky130_fd_pr__res_high_po_0p69 l=3
xpck_rn vdd ckbn vss sky130_fd_pr__res_high_po_0p69 l=3

* data preamp
xpd_p dbn dp pd_s vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpd_n dbp dn pd_s vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpd_t_en pd_s en pd_s_t vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpd_t pd_s_t vbn vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.5 nf=2 ad=1.45 as=2.9 pd=11.2 ps=16.8
xpd_park pd_s_t enb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xpd_rp vdd dbp vss sky130_fd_pr__res_high_po_0p69 l=3
xpd_rn vdd dbn vss sky130_fd_pr__res_high_po_0p69 l=3

* master latch, transparent while the clock is low
xm_t_en m_s en m_s_t vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm_t m_s_t vbn vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.5 nf=2 ad=1.45 as=2.9 pd=11.2 ps=16.8
xm_park m_s_t enb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xm_ckn m_trk ckbn m_s vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm_ckp m_hld ckbp m_s vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm_dp mn dbp m_trk vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm_dn mp dbn m_trk vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm_hp mn mp m_hld vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm_hn mp mn m_hld vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm_rp vdd mp vss sky130_fd_pr__res_high_po_0p69 l=3
xm_rn vdd mn vss sky130_fd_pr__res_high_po_0p69 l=3

* slave latch, transparent while the clock is high
xs_t_en s_s en s_s_t vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xs_t s_s_t vbn vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.5 nf=2 ad=1.45 as=2.9 pd=11.2 ps=16.8
xs_park s_s_t enb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xs_ckp s_trk ckbp s_s vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xs_ckn s_hld ckbn s_s vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xs_dp sn mp s_trk vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xs_dn sp mn s_trk vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xs_hp sn sp s_hld vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xs_hn sp sn s_hld vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xs_rp vdd sp vss sky130_fd_pr__res_high_po_0p69 l=3
xs_rn vdd sn vss sky130_fd_pr__res_high_po_0p69 l=3

* level shift
* The slave sits at vdd - 0.2 V, too high for the amplifier's NMOS pair under a
* PMOS mirror, so two followers drop it by about 0.9 V first.
xf_p lsp sp vdd vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xf_n lsn sn vdd vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* 1 um at l=0.5: 20 uA each
xf_tp_en lsp en lsp_t vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xf_tp lsp_t vbn vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xf_tp_park lsp_t enb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xf_tn_en lsn en lsn_t vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xf_tn lsn_t vbn vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xf_tn_park lsn_t enb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58

* CML to CMOS amplifier
* 5 um at l=0.5: 0.1 mA
xc_t_en c_s en c_s_t vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xc_t c_s_t vbn vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.5 nf=1 ad=1.45 as=1.45 pd=10.6 ps=10.6
xc_park c_s_t enb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xc_inp c_mir lsp c_s vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xc_inn conv lsn c_s vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xc_mir c_mir c_mir vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xc_out conv c_mir vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* With the tail off, pull conv high so the next inverter draws no current.
xc_hold conv en vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58

* CMOS output, low while disabled
xo_invp convb conv vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xo_invn convb conv vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xo_nor_pa o_mid convb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xo_nor_pb q_leads enb o_mid vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xo_nor_na q_leads convb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xo_nor_nb q_leads enb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58

* wire estimates
cw_ckp ckp vss 3f
cw_ckn ckn vss 3f
cw_dp dp vss 3f
cw_dn dn vss 3f
cw_ckbp ckbp vss 2f
cw_ckbn ckbn vss 2f
cw_dbp dbp vss 2f
cw_dbn dbn vss 2f
cw_vbn vbn vss 5f
.ends rotation_detect
