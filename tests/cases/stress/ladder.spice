* ladder of four units
.subckt vctrl_monitor_unit a b vss
xr a b vss sky130_fd_pr__res_high_po_0p35 l=4.057
.ends vctrl_monitor_unit

.subckt vctrl_monitor vctrl low high en ibias vdd vss
xmhead top enb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15
xu4 top tap_high vss vctrl_monitor_unit
xu3 tap_high u2 vss vctrl_monitor_unit
xu2 u2 tap_low vss vctrl_monitor_unit
xu1 tap_low vss vss vctrl_monitor_unit
.ends vctrl_monitor
