vctrl_monitor thresholds, hysteresis, kick and current
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../../spice/vctrl_monitor.spice

.param vdd=1.8
.temp 27
vdd vdd 0 {vdd}

* bias block stand-in
xmbias ibias ibias vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
ibias ibias 0 20u

* enable through 1 kohm, off for the last 10 us
ven en_src 0 pwl(0 {vdd} 90u {vdd} 90.05u 0)
ren en_src en 1k

* vctrl ramps 0 to vdd and back, 40 us each way, into the filter's 1.4 pF
* a copy without the monitor gives the kick as the difference
vramp ramp 0 pwl(0 0 5u 0 45u {vdd} 50u {vdd} 90u 0)
rsrc ramp vctrl 100k
cfilt vctrl 0 1.4p
rref ramp vref 100k
cref vref 0 1.4p
xmon vctrl low high en ibias vdd 0 vctrl_monitor

* logic input load
cl low 0 5f
ch high 0 5f

.control
set num_threads=1
tran 5n 100u 0 5n
let vsup = v(vdd)[0]
let half = vsup/2
meas tran low_assert_v find v(vctrl) when v(low)=$&half rise=1
meas tran low_release_v find v(vctrl) when v(low)=$&half fall=1
meas tran high_assert_v find v(vctrl) when v(high)=$&half rise=1
meas tran high_release_v find v(vctrl) when v(high)=$&half fall=1
let low_hyst_mv = 1000*(low_release_v - low_assert_v)
let high_hyst_mv = 1000*(high_assert_v - high_release_v)
let high_assert_below_vdd_v = vsup - high_assert_v
echo low_assert_v = $&low_assert_v
echo low_release_v = $&low_release_v
echo low_hysteresis_mv = $&low_hyst_mv
echo high_assert_v = $&high_assert_v
echo high_release_v = $&high_release_v
echo high_assert_below_vdd_v = $&high_assert_below_vdd_v
echo high_hysteresis_mv = $&high_hyst_mv

let kick = abs(v(vctrl) - v(vref))
meas tran kick_max max kick from=1u to=89u
let kick_mv = 1000*kick_max
echo kick_mv = $&kick_mv

meas tran idd_on avg i(vdd) from=20u to=30u
meas tran idd_off avg i(vdd) from=95u to=100u
meas tran low_off max v(low) from=95u to=100u
meas tran high_off max v(high) from=95u to=100u
let supply_on_ua = -1e6*idd_on - 20
let supply_off_na = -1e9*idd_off - 20000
echo supply_on_ua = $&supply_on_ua
echo supply_off_na = $&supply_off_na
echo low_off_v = $&low_off
echo high_off_v = $&high_off
.endc
.end
