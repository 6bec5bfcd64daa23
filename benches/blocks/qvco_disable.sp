qvco enable edge with the bias running
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.temp 27
.include ../../spice/coil.spice
.include ../../spice/qvco_core.spice
.include ../../spice/qvco.spice
.include ../../spice/bias.spice
.include ../../spice/clk_buffer.spice
.include ../../spice/div_input.spice

.param coil_q=11
.param vsup=1.8

* core and bias on their own supplies for their currents
vdd vdd 0 {vsup}
vddc vddc 0 {vsup}
vddb vddb 0 {vsup}
vbias_en bias_en 0 {vsup}
xbias bias_en vbn ibias vbgn vbgp vcm_b vddb 0 bias
* ammeter between the bias block and the centre taps
vcm_meter vcm_b vcm 0

* core enable rises at 20 ns through the sequencer's output impedance
ven en_d 0 pwl(0 0 20n 0 20.1n {vsup})
ren en_d en 1k

* code 4 is near 4.0 GHz at vdd/2
vctrl vctrl_d 0 {vsup/2}
rctrl vctrl_d vctrl 2k
vb0 band0 0 0
vb1 band1 0 0
vb2 band2 0 {vsup}
vb3 band3 0 0

xqvco ip in qp qn vctrl band0 band1 band2 band3 en vbgn vbgp vcm vddc 0 qvco

* loads: four clock buffers into 100 fF a side, both divider receivers
xbuf0 ip in c0p c0n 0 vbn vdd 0 clk_buffer
xbuf180 in ip c180p c180n 0 vbn vdd 0 clk_buffer
xbuf90 qp qn c90p c90n 0 vbn vdd 0 clk_buffer
xbuf270 qn qp c270p c270n 0 vbn vdd 0 clk_buffer
xl0p c0p 0 sky130_fd_pr__cap_mim_m3_1 w=6.8 l=6.8
xl0n c0n 0 sky130_fd_pr__cap_mim_m3_1 w=6.8 l=6.8
xl90p c90p 0 sky130_fd_pr__cap_mim_m3_1 w=6.8 l=6.8
xl90n c90n 0 sky130_fd_pr__cap_mim_m3_1 w=6.8 l=6.8
xl180p c180p 0 sky130_fd_pr__cap_mim_m3_1 w=6.8 l=6.8
xl180n c180n 0 sky130_fd_pr__cap_mim_m3_1 w=6.8 l=6.8
xl270p c270p 0 sky130_fd_pr__cap_mim_m3_1 w=6.8 l=6.8
xl270n c270n 0 sky130_fd_pr__cap_mim_m3_1 w=6.8 l=6.8
xrxi ip in dip din vbn vdd 0 div_input
xrxq qp qn dqp dqn vbn vdd 0 div_input
xldip dip 0 sky130_fd_pr__cap_mim_m3_1 w=2.2 l=2.2
xldin din 0 sky130_fd_pr__cap_mim_m3_1 w=2.2 l=2.2
xldqp dqp 0 sky130_fd_pr__cap_mim_m3_1 w=2.2 l=2.2
xldqn dqn 0 sky130_fd_pr__cap_mim_m3_1 w=2.2 l=2.2

* start-up kick 1 ns after the edge, I then Q
ikick ip in pulse(0 12m 21n 10p 10p 40p 1)
ikickq qp qn pulse(0 12m 21.06n 10p 10p 40p 1)

.control
set num_threads=1
option method=trap
tran 5p 300n 0 5p
let icore = -i(vddc)
let gp = v(xqvco.xcore.gp_ip)
let gn = v(xqvco.xcore.gn_ip)

* final values over the last 20 ns
meas tran i_final avg icore from=280n to=300n
meas tran vcm_final avg v(vcm) from=280n to=300n
meas tran gp_final avg gp from=280n to=300n
meas tran i_off avg icore from=5n to=15n
meas tran vcm_off avg v(vcm) from=5n to=15n
meas tran ivcm_final avg i(vcm_meter) from=280n to=300n
let vdiff = v(ip) - v(in)
meas tran swing_final pp vdiff from=280n to=300n

* 2 ns averages after the edge, as shares of the final values
foreach after 50 100 150 200
  let t0 = 20n + $after*1n - 1n
  let t1 = t0 + 2n
  meas tran i_at avg icore from=$&t0 to=$&t1
  meas tran vcm_at avg v(vcm) from=$&t0 to=$&t1
  let i_share = i_at/i_final
  let vcm_share = vcm_at/vcm_final
  echo ENABLE after_ns $after core_current_share $&i_share vcm_share $&vcm_share
end
echo ENABLE off_core_a $&i_off vcm_off $&vcm_off
echo ENABLE final_core_a $&i_final vcm $&vcm_final vcm_out_a $&ivcm_final gp_ip $&gp_final diff_pp $&swing_final
set wr_singlescale
set wr_vecnames
wrdata qvco_disable.txt icore v(vcm) gp gn v(ip) v(in)
.endc

.end
