qvco tuning over band code and vctrl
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

* control inputs
vctrl vctrl 0 0.9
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

* start-up kick into the I tank only
ikick in ip pwl 0 0 0.2n 0 0.25n 1m 0.35n 1m 0.4n 0

.control
set num_threads=1
let vs = 1.8
option method=trap
foreach code 0 4 8 12 15
  let b0 = $code % 2
  let b1 = floor($code/2) % 2
  let b2 = floor($code/4) % 2
  let b3 = floor($code/8) % 2
  alter vb0 dc = b0*vs
  alter vb1 dc = b1*vs
  alter vb2 dc = b2*vs
  alter vb3 dc = b3*vs
  foreach vc 0.35 0.9 1.45
    alter vctrl dc = $vc
    let tper = 0
    let app1 = 0
    let app2 = 0
    tran 2p 24n 0 2p
    let vdi = v(ip) - v(in)
    meas tran tper trig vdi val=0 td=14n rise=1 targ vdi val=0 td=14n rise=21
    meas tran app1 pp vdi from=14n to=19n
    meas tran app2 pp vdi from=19n to=24n
    let fghz = 20/tper/1e9
    let settle = app2/app1
    echo TUNE code $code vctrl $vc f_ghz $&fghz diff_pp $&app2 settle_ratio $&settle
    destroy all
  end
end
.endc

.end
