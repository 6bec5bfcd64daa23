qvco start-up from a small kick
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.temp 27
.include ../../spice/coil.spice
.include ../../spice/qvco_core.spice
.include ../../spice/qvco.spice
.include ../../spice/bias.spice

.param coil_q=11
.param vsup=1.8

* supply and bias
vdd vdd 0 {vsup}
ven en 0 {vsup}
xbias en vbn ibias vbgn vbgp vcm vdd 0 bias

* control inputs, vctrl at the band-search tap
vctrl vctrl 0 {vsup/2}
vb0 band0 0 0
vb1 band1 0 0
vb2 band2 0 0
vb3 band3 0 0

xqvco ip in qp qn vctrl band0 band1 band2 band3 en vbgn vbgp vcm vdd 0 qvco

* stand-in for two clock buffers and one divider input per node
xcl_ip ip 0 sky130_fd_pr__cap_mim_m3_1 w=4.4 l=4.4
xcl_in in 0 sky130_fd_pr__cap_mim_m3_1 w=4.4 l=4.4
xcl_qp qp 0 sky130_fd_pr__cap_mim_m3_1 w=4.4 l=4.4
xcl_qn qn 0 sky130_fd_pr__cap_mim_m3_1 w=4.4 l=4.4

* 2 fC kick into the I tank, about 1 mV of differential start
ikick in ip pwl 0 0 0.2n 0 0.21n 20u 0.3n 20u 0.31n 0

.control
set num_threads=1
let vs = 1.8
option method=trap
foreach code 15 8 0
  let b0 = $code % 2
  let b1 = floor($code/2) % 2
  let b2 = floor($code/4) % 2
  let b3 = floor($code/8) % 2
  alter vb0 dc = b0*vs
  alter vb1 dc = b1*vs
  alter vb2 dc = b2*vs
  alter vb3 dc = b3*vs
  let amp = 0
  let t90 = 0
  tran 2p 30n 0 2p
  let vdi = v(ip) - v(in)
  meas tran amp max vdi from=27n to=30n
  meas tran amp_mid max vdi from=12n to=15n
  let a90 = 0.9*amp
  meas tran t90 when vdi=$&a90 rise=1
  let t90_ns = t90*1e9
  echo START code $code final_diff_peak $&amp diff_peak_12_15ns $&amp_mid t90_ns $&t90_ns
  destroy all
end
.endc

.end
