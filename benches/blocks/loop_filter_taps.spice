loop_filter calibration taps and settling from a rail
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../../spice/loop_filter.spice

.param vdd=1.8
.temp 27
vdd vdd 0 {vdd}
vdda vdda 0 {vdd}
vddb vddb 0 {vdd}
vddc vddc 0 {vdd}
vddd vddd 0 {vdd}

* controls through 1 kohm with 50 ps edges
vhold hold_src 0 pwl(0 0 10n 0 10.05n {vdd} 31u {vdd} 31.00005u 0)
rhold hold_src hold 1k
vone one_src 0 {vdd}
rone one_src one 1k
rzero zero 0 1k

* code 00 from vdd, 01 from vss, 10 from vss, 11 from vdd
xa ina vca hold zero zero vdda 0 loop_filter
xb inb vcb hold one zero vddb 0 loop_filter
xc inc vcc hold zero one vddc 0 loop_filter
xd ind vcd hold one one vddd 0 loop_filter

* varactor and monitor load on vctrl
cvara vca 0 0.655p
cvarb vcb 0 0.655p
cvarc vcc 0 0.655p
cvard vcd 0 0.655p

.ic v(ina)={vdd} v(vca)={vdd} v(xa.zero)={vdd} v(inb)=0 v(vcb)=0 v(xb.zero)=0
.ic v(inc)=0 v(vcc)=0 v(xc.zero)=0 v(ind)={vdd} v(vcd)={vdd} v(xd.zero)={vdd}

.control
set num_threads=1
tran 2n 36u 0 5n
let vsup = v(vdd)[0]
meas tran vlow find v(vca) at=30u
meas tran vmid find v(vcb) at=30u
meas tran vhigh find v(vcc) at=30u
meas tran vmid11 find v(vcd) at=30u
meas tran inlow find v(ina) at=30u
meas tran inhigh find v(inc) at=30u
let tap_low_frac = vlow/vsup
let tap_mid_frac = vmid/vsup
let tap_high_frac = vhigh/vsup
let tap_mid11_frac = vmid11/vsup
let tap_step_frac = (vhigh - vlow)/vsup
let tap_step_error_pct = 100*(tap_step_frac*3 - 1)
echo tap_low_frac = $&tap_low_frac
echo tap_mid_frac = $&tap_mid_frac
echo tap_high_frac = $&tap_high_frac
echo tap_mid11_frac = $&tap_mid11_frac
echo tap_step_error_pct = $&tap_step_error_pct
let in_offset_low_mv = 1000*(inlow - vlow)
let in_offset_high_mv = 1000*(inhigh - vhigh)
echo in_offset_low_mv = $&in_offset_low_mv
echo in_offset_high_mv = $&in_offset_high_mv

* settling of vctrl and in to 1 mV of the tap, from the hold edge
let lim_a = vlow + 0.001
let lim_b = vmid - 0.001
let lim_c = vhigh - 0.001
meas tran t_vc_low when v(vca)=lim_a cross=last from=0 to=30u
meas tran t_vc_mid when v(vcb)=lim_b cross=last from=0 to=30u
meas tran t_vc_high when v(vcc)=lim_c cross=last from=0 to=30u
meas tran t_in_low when v(ina)=lim_a cross=last from=0 to=30u
meas tran t_in_high when v(inc)=lim_c cross=last from=0 to=30u
let settle_vctrl_low_us = (t_vc_low - 10n)*1e6
let settle_vctrl_mid_us = (t_vc_mid - 10n)*1e6
let settle_vctrl_high_us = (t_vc_high - 10n)*1e6
let settle_in_low_us = (t_in_low - 10n)*1e6
let settle_in_high_us = (t_in_high - 10n)*1e6
echo settle_vctrl_low_us = $&settle_vctrl_low_us
echo settle_vctrl_mid_us = $&settle_vctrl_mid_us
echo settle_vctrl_high_us = $&settle_vctrl_high_us
echo settle_in_low_us = $&settle_in_low_us
echo settle_in_high_us = $&settle_in_high_us

* ladder current while holding
meas tran ihold_a avg i(vdda) from=25u to=30u
let hold_current_ua = -1e6*ihold_a
echo hold_current_ua = $&hold_current_ua

* step on vctrl when the hold opens, from the switches' channel charge
meas tran vc_before find v(vcb) at=30.9u
meas tran vc_peak_hi max v(vcb) from=31u to=36u
meas tran vc_peak_lo min v(vcb) from=31u to=36u
meas tran vc_after find v(vcb) at=36u
let release_peak_mv = 1000*max(abs(vc_peak_hi - vc_before), abs(vc_peak_lo - vc_before))
let release_step_mv = 1000*(vc_after - vc_before)
echo release_peak_mv = $&release_peak_mv
echo release_step_mv = $&release_step_mv
.endc
.end
