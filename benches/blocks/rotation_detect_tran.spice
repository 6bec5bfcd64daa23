rotation_detect at 4.0 GHz: Q lagging and leading by 90 and 60 degrees, enable, input loads
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../../spice/div_input.spice
.include ../../spice/rotation_detect.spice

.param supply=1.8 freq=4e9 cm=1.0 amp=0.5 qphase=-90 env=1

* div2_cml clock input equivalent, 4 um a side on a 0.8 mA tail
.subckt rotation_detect_bench_clock_pair gp gn vbn vdd vss
xp dn gp s vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xn dp gn s vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xt s vbn vss vss sky130_fd_pr__nfet_01v8 w=40 l=0.5 nf=4 ad=5.8 as=8.7 pd=43.2 ps=64.8
xrp vdd dp vss sky130_fd_pr__res_high_po_5p73 l=8
xrn vdd dn vss sky130_fd_pr__res_high_po_5p73 l=8
cwp gp vss 10f
cwn gn vss 10f
.ends rotation_detect_bench_clock_pair

* supply and bias stand-in
vdd vdd 0 {supply}
iref 0 vbn 20u
xunit vbn vbn 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* tank stand-ins, 100 ohm a side
vip sip 0 sin({cm} {amp} {freq} 0 0 0)
vin sin 0 sin({cm} {amp} {freq} 0 0 180)
vqp sqp 0 sin({cm} {amp} {freq} 0 0 {qphase})
vqn sqn 0 sin({cm} {amp} {freq} 0 0 {qphase+180})
rip sip ip 100
rin sin in 100
rqp sqp qp 100
rqn sqn qn 100

* enable through a real edge
ven ensrc 0 {env*supply}
ren ensrc en 1k

* receivers and their other loads
xdi ip in ickp ickn vbn vdd 0 div_input
xdiv ickp ickn vbn vdd 0 rotation_detect_bench_clock_pair
xdq qp qn qdp qdn vbn vdd 0 div_input
xdummy qdp qdn vbn vdd 0 rotation_detect_bench_clock_pair

* detector under test
vmr vdd vdd_r 0
xrot ickp ickn qdp qdn q_leads en vbn vdd_r 0 rotation_detect
cload q_leads 0 5f

* second detector for the input loads: CML sines through 360 ohm, Q lagging
vcp scp 0 sin(1.6 0.22 {freq} 0 0 0)
vcn scn 0 sin(1.6 0.22 {freq} 0 0 180)
vdp sdp 0 sin(1.6 0.22 {freq} 0 0 -90)
vdn sdn 0 sin(1.6 0.22 {freq} 0 0 90)
rcp scp lckp 360
rcn scn lckn 360
rdp sdp ldp 360
rdn sdn ldn 360
xload lckp lckn ldp ldn lq en vbn vdd 0 rotation_detect
clq lq 0 5f

.temp 27
.options method=trap

.control
set num_threads=1
let tstart = 6e-9
let f0 = 4e9
let tstop = tstart + 16/f0
let phases = vector(6)
let ens = vector(6)
compose phases values (-90) 90 (-60) 60 90 (-90)
compose ens values 1 1 1 1 0 0

let k = 0
while k < 6
  let c_ph = phases[k]
  let c_en = ens[k]
  alterparam qphase = $&c_ph
  alterparam env = $&c_en
  reset
  tran 0.5p $&tstop $&tstart 1p

  meas tran idd_r avg i(vmr) from=$&tstart to=$&tstop
  meas tran q_max max v(q_leads) from=$&tstart to=$&tstop
  meas tran q_min min v(q_leads) from=$&tstart to=$&tstop
  meas tran sp_avg avg v(xrot.sp) from=$&tstart to=$&tstop
  meas tran sn_avg avg v(xrot.sn) from=$&tstart to=$&tstop
  meas tran mp_max max v(xrot.mp) from=$&tstart to=$&tstop
  meas tran mp_min min v(xrot.mp) from=$&tstart to=$&tstop
  meas tran idd_load avg i(vdd) from=$&tstart to=$&tstop
  let idd_ua = 1e6*idd_r
  let slave_diff = sp_avg - sn_avg
  let master_swing = mp_max - mp_min
  echo "RESULT case $&k: Q phase $&c_ph degrees against I, enable $&c_en"
  print idd_ua q_min q_max slave_diff master_swing

  * input capacitance per node of the second detector
  linearize v(lckp) v(scp) v(ldp) v(sdp)
  let ph = 2*pi*f0*time
  foreach node lckp ldp
    if $node eq 'lckp'
      let vs = v(scp)
      let ph = 2*pi*f0*time
    end
    if $node eq 'ldp'
      let vs = v(sdp)
      let ph = 2*pi*f0*time - pi/2
    end
    let vi = v($node)
    let ii = (vs - vi)/360
    let vr = mean(vi*cos(ph))
    let vq = -mean(vi*sin(ph))
    let ir = mean(ii*cos(ph))
    let iq = -mean(ii*sin(ph))
    let cin_ff = 1e15*(iq*vr - ir*vq)/(vr^2 + vq^2)/(2*pi*f0)
    echo "RESULT   cin at $node: $&cin_ff fF"
  end
  let k = k + 1
end
.endc
.end
