loop_filter hold switch resistance and off leakage
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../../spice/loop_filter.spice
.include ../../spice/vctrl_monitor.spice

.param vdd=1.8
.temp 27
vdd vdd 0 {vdd}
vfilt vddf 0 {vdd}

* bias block stand-in for the monitor
xmbias ibias ibias vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
ibias ibias 0 20u

* hold low, in and vctrl both held at one level through ammeters
xf in vctrl 0 vddf vddf vddf 0 loop_filter
xmon vctrl low high vdd ibias vdd 0 vctrl_monitor
vlev lev 0 {vdd/2}
vamp_in lev in 0
vamp_vc lev vctrl 0

* one hold switch alone, on, carrying 10 uA over the tap range
vsw swa 0 {vdd/2}
xsw swa swb vdd 0 vdd 0 loop_filter_tg wn=16 wp=32 fn=4 fp=8
isw swb 0 10u

.control
set num_threads=1
dc vlev 0.35 1.55 0.05
* leakage is positive when the filter drives current out into the node
let leak_in = -i(vamp_in)
let leak_vc = -i(vamp_vc)
let leak_sum = leak_in + leak_vc
meas dc leak_in_max max leak_in
meas dc leak_in_min min leak_in
meas dc leak_vc_max max leak_vc
meas dc leak_vc_min min leak_vc
meas dc leak_mid find leak_sum at=0.9
meas dc ifilt_mid find i(vfilt) at=0.9
let leak_in_max_pa = 1e12*leak_in_max
let leak_in_min_pa = 1e12*leak_in_min
let leak_vc_max_pa = 1e12*leak_vc_max
let leak_vc_min_pa = 1e12*leak_vc_min
let leak_mid_pa = 1e12*leak_mid
let supply_off_na = -1e9*ifilt_mid
echo leak_in_max_pa = $&leak_in_max_pa
echo leak_in_min_pa = $&leak_in_min_pa
echo leak_vctrl_max_pa = $&leak_vc_max_pa
echo leak_vctrl_min_pa = $&leak_vc_min_pa
echo leak_total_mid_pa = $&leak_mid_pa
echo supply_off_na = $&supply_off_na

dc vsw 0.6 1.2 0.01
let ron = (v(swa) - v(swb))/10u
meas dc ron_max max ron
meas dc ron_min min ron
echo ron_max_ohm = $&ron_max
echo ron_min_ohm = $&ron_min
.endc
.end
