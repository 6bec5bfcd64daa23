* vigiq top level

.subckt vigiq ref clk0p clk0n clk90p clk90n clk180p clk180n clk270p clk270n fb
+ band0 band1 band2 band3 trim0 trim1 trim2 trim3 trim4 swap en_bias en_osc en_rot en_pump en_mon
+ cal_hold cal_sel0 cal_sel1 div_rst q_leads late low high vdd vss

* bias
xbias en_bias vbn ibias vbgn vbgp vcm vdd vss bias

* oscillator
xosc ip in qp qn vctrl band0 band1 band2 band3 en_osc vbgn vbgp vcm vdd vss qvco

* clock buffers
* The I buffers carry the polarity select too, tied low, so both tanks see one load.
xbuf0 ip in clk0p clk0n vss vbn vdd vss clk_buffer
xbuf180 in ip clk180p clk180n vss vbn vdd vss clk_buffer
xbuf90 qp qn clk90p clk90n swap vbn vdd vss clk_buffer
xbuf270 qn qp clk270p clk270n swap vbn vdd vss clk_buffer

* divider receivers, one a tank
xrxi ip in divck_p divck_n vbn vdd vss div_input
xrxq qp qn qck_p qck_n vbn vdd vss div_input

* rotation detector and divider
xrot divck_p divck_n qck_p qck_n q_leads en_rot vbn vdd vss rotation_detect
xdiv divck_p divck_n fb vbn div_rst vdd vss divider

* phase detector, pump, filter
xpfd ref fb up upb dn dnb late vdd vss pfd
xcp up upb dn dnb cp_out ibias trim0 trim1 trim2 trim3 trim4 en_pump vdd vss charge_pump
xlf cp_out vctrl cal_hold cal_sel0 cal_sel1 vdd vss loop_filter
xmon vctrl low high en_mon ibias vdd vss vctrl_monitor

* wire estimates
* Equal on the four tank nodes, because a load on one tank alone costs I/Q accuracy.
cw_ip ip vss 6f
cw_in in vss 6f
cw_qp qp vss 6f
cw_qn qn vss 6f
cw_divck_p divck_p vss 8f
cw_divck_n divck_n vss 8f
cw_qck_p qck_p vss 8f
cw_qck_n qck_n vss 8f
cw_fb fb vss 10f
cw_ref ref vss 10f
cw_up up vss 3f
cw_upb upb vss 3f
cw_dn dn vss 3f
cw_dnb dnb vss 3f
cw_cp_out cp_out vss 5f
cw_vctrl vctrl vss 10f
cw_vbn vbn vss 20f
cw_ibias ibias vss 10f
cw_vcm vcm vss 10f
.ends
