qvco operating point at the 4.0 GHz code
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.temp 27
.include ../../spice/coil.spice
.include ../../spice/qvco_core.spice
.include ../../spice/qvco.spice
.include ../../spice/bias.spice

.param coil_q=11
.param vsup=1.8
* band code nearest 4.0 GHz at vctrl = vdd/2 on the tuning bench at tt (3.996 GHz)
.param code=4

* supply and bias
vdd vdd 0 {vsup}
vddb vddb 0 {vsup}
ven en 0 {vsup}
xbias en vbn ibias vbgn vbgp vcm_b vddb 0 bias
* ammeter between the bias block and the centre taps
vcm_meter vcm_b vcm 0

* control inputs, vctrl ramps by 0.1 V late in the run for its capacitance
vctrl vctrl 0 pwl 0 {vsup/2} 16n {vsup/2} 24n {vsup/2+0.1} 30n {vsup/2+0.1}
vb0 band0 0 {vsup*(code-2*floor(code/2))}
vb1 band1 0 {vsup*(floor(code/2)-2*floor(code/4))}
vb2 band2 0 {vsup*(floor(code/4)-2*floor(code/8))}
vb3 band3 0 {vsup*floor(code/8)}

xqvco ip in qp qn vctrl band0 band1 band2 band3 en vbgn vbgp vcm vdd 0 qvco

* stand-in for two clock buffers and one divider input per node
xcl_ip ip 0 sky130_fd_pr__cap_mim_m3_1 w=4.4 l=4.4
xcl_in in 0 sky130_fd_pr__cap_mim_m3_1 w=4.4 l=4.4
xcl_qp qp 0 sky130_fd_pr__cap_mim_m3_1 w=4.4 l=4.4
xcl_qn qn 0 sky130_fd_pr__cap_mim_m3_1 w=4.4 l=4.4

* start-up kick into the I tank only
ikick in ip pwl 0 0 0.2n 0 0.25n 1m 0.35n 1m 0.4n 0

.control
set num_threads=1
option method=trap
tran 1.25p 30n 0 1.25p
let vdi = v(ip) - v(in)
let vdq = v(qp) - v(qn)
let vci = (v(ip) + v(in))/2
let vcq = (v(qp) + v(qn))/2

* frequency, amplitude and common mode at vctrl = vdd/2
meas tran tper trig vdi val=0 td=10n rise=1 targ vdi val=0 td=10n rise=21
let fghz = 20/tper/1e9
meas tran ip_max max v(ip) from=11n to=16n
meas tran ip_min min v(ip) from=11n to=16n
meas tran in_max max v(in) from=11n to=16n
meas tran in_min min v(in) from=11n to=16n
meas tran qp_max max v(qp) from=11n to=16n
meas tran qp_min min v(qp) from=11n to=16n
meas tran qn_max max v(qn) from=11n to=16n
meas tran qn_min min v(qn) from=11n to=16n
meas tran cm_i avg vci from=11n to=16n
meas tran cm_q avg vcq from=11n to=16n
meas tran vcm_avg avg v(vcm) from=11n to=16n
meas tran app_early pp vdi from=6n to=8n
meas tran app_late pp vdi from=14n to=16n

* currents, core alone on vdd, bias block on vddb
meas tran i_core avg i(vdd) from=11n to=16n
meas tran i_bias avg i(vddb) from=11n to=16n
meas tran i_vcm avg i(vcm_meter) from=11n to=16n
meas tran nrail_avg avg v(xqvco.xcore.nrail) from=11n to=16n
meas tran nrail_max max v(xqvco.xcore.nrail) from=11n to=16n

* rotation, delay from the I rising zero crossing to the next Q one
meas tran t_i when vdi=0 rise=1 td=14n
meas tran t_q1 when vdq=0 rise=1 td=14n
meas tran t_q2 when vdq=0 rise=2 td=14n
let t_q = t_q1
if t_q1 < t_i
  let t_q = t_q2
end
let phase_deg = (t_q - t_i)/(tper/20)*360

* vctrl capacitance from the ramp current
meas tran ivc_flat avg i(vctrl) from=12n to=16n
meas tran ivc_ramp avg i(vctrl) from=18n to=24n
let c_vctrl_pf = -(ivc_ramp - ivc_flat)/(0.1/8e-9)*1e12
meas tran tper2 trig vdi val=0 td=26n rise=1 targ vdi val=0 td=26n rise=13
let fghz_hi = 12/tper2/1e9

echo RESULT f_ghz $&fghz
echo RESULT node_peak_ip $&ip_max $&ip_min in $&in_max $&in_min
echo RESULT node_peak_qp $&qp_max $&qp_min qn $&qn_max $&qn_min
echo RESULT cm_i $&cm_i cm_q $&cm_q vcm $&vcm_avg
echo RESULT diff_pp_6_8ns $&app_early diff_pp_14_16ns $&app_late
echo RESULT i_core_ma $&i_core i_bias_ma $&i_bias i_vcm_ma $&i_vcm
echo RESULT footer_rail_avg $&nrail_avg max $&nrail_max
echo RESULT q_after_i_deg $&phase_deg
echo RESULT c_vctrl_pf $&c_vctrl_pf f_at_vctrl_plus_0.1 $&fghz_hi
.endc

.end
