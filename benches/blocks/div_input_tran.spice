div_input at 3.5, 4.0 and 4.7 GHz and over the input range: current, swing, duty, delay, input capacitance against load
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.temp 27
.include ../../spice/div_input.spice
.include ../../spice/rotation_detect.spice
.include ../../spice/div2_cml.spice
.include ../../spice/div2_tspc.spice

.param supply=1.8 freq=4e9 cm=1.0 amp=0.5 qphase=-90 env=1

* supply and bias stand-in
vdd vdd 0 {supply}
iref 0 vbn 20u
xunit vbn vbn 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* tank stand-ins, 100 ohm a side, Q lagging I
vip sip 0 sin({cm} {amp} {freq} 0 0 0)
vin sin 0 sin({cm} {amp} {freq} 0 0 180)
vqp sqp 0 sin({cm} {amp} {freq} 0 0 {qphase})
vqn sqn 0 sin({cm} {amp} {freq} 0 0 {qphase+180})
rip sip ip 100
rin sin in 100
rqp sqp qp 100
rqn sqn qn 100
rlp sip lp 100
rln sin ln 100

* detector enable through a real edge
ven ensrc 0 {env*supply}
ren ensrc en 1k

* I copy: divider and detector clock
vmi vdd vdd_i 0
xdi ip in ickp ickn vbn vdd_i 0 div_input
vrst rstsrc 0 0
rrst rstsrc rst 1k
xdiv ickp ickn ck2 ck2b vbn rst vdd 0 div2_cml
xtspc ck2 ck4 ck4b rst vdd 0 div2_tspc
cw_ck2 ck2 0 5f
cw_ck4 ck4 0 5f

* Q copy: detector data
vmq vdd vdd_q 0
xdq qp qn qdp qdn vbn vdd_q 0 div_input

vmr vdd vdd_r 0
xrot ickp ickn qdp qdn q_leads en vbn vdd_r 0 rotation_detect
cload q_leads 0 5f

* wire estimates as at the top level
cw_ickp ickp 0 8f
cw_ickn ickn 0 8f
cw_qdp qdp 0 8f
cw_qdn qdn 0 8f

* lightest case: wire only
vml vdd vdd_l 0
xdl lp ln lop lon vbn vdd_l 0 div_input
cwl_p lop 0 8f
cwl_n lon 0 8f

.options method=trap

.control
set num_threads=1
let tstart = 4e-9
let freqs = vector(6)
let ens = vector(6)
let cms = vector(6)
let amps = vector(6)
compose freqs values 4e9 3.5e9 4.7e9 4e9 4e9 4e9
compose ens values 1 1 1 0 1 1
compose cms values 1.0 1.0 1.0 1.0 0.9 1.1
compose amps values 0.5 0.5 0.5 0.5 0.3 0.7

let k = 0
while k < 6
  let f0 = freqs[k]
  let c_en = ens[k]
  let c_cm = cms[k]
  let c_amp = amps[k]
  alterparam freq = $&f0
  alterparam env = $&c_en
  alterparam cm = $&c_cm
  alterparam amp = $&c_amp
  reset
  let tstop = tstart + 16/f0
  tran 0.5p $&tstop $&tstart 1p

  meas tran idd_i avg i(vmi) from=$&tstart to=$&tstop
  meas tran idd_q avg i(vmq) from=$&tstart to=$&tstop
  meas tran tail_avg avg v(xdi.src) from=$&tstart to=$&tstop
  meas tran op_max max v(ickp) from=$&tstart to=$&tstop
  meas tran op_min min v(ickp) from=$&tstart to=$&tstop
  meas tran on_max max v(ickn) from=$&tstart to=$&tstop
  meas tran on_min min v(ickn) from=$&tstart to=$&tstop
  meas tran op_avg avg v(ickp) from=$&tstart to=$&tstop
  meas tran on_avg avg v(ickn) from=$&tstart to=$&tstop
  meas tran t_in when v(ip)=v(in) rise=2 td=$&tstart
  meas tran t_r1 when v(ickp)=v(ickn) rise=2 td=$&tstart
  meas tran t_f1 when v(ickp)=v(ickn) fall=1 td=$&t_r1
  meas tran t_r9 when v(ickp)=v(ickn) rise=10 td=$&tstart
  let period = (t_r9 - t_r1)/8
  let duty = 100*(t_f1 - t_r1)/period
  let delay = t_r1 - t_in
  if delay < 0
    let delay = delay + period
  end
  let delay_ps = 1e12*delay
  let swing_p = op_max - op_min
  let swing_n = on_max - on_min
  let out_cm = (op_avg + on_avg)/2
  let idd_i_ma = 1000*idd_i
  let idd_q_ma = 1000*idd_q
  echo "RESULT case $&k: $&f0 Hz, cm $&c_cm V, amplitude $&c_amp V, detector enable $&c_en"
  print idd_i_ma idd_q_ma swing_p swing_n out_cm duty delay_ps tail_avg

  * input capacitance per node at the fundamental, I, Q and wire-only copies
  linearize v(ip) v(sip) v(qp) v(sqp) v(lp)
  let ph = 2*pi*f0*time
  foreach node ip qp lp
    if $node eq 'ip'
      let vs = v(sip)
    end
    if $node eq 'qp'
      let vs = v(sqp)
    end
    if $node eq 'lp'
      let vs = v(sip)
    end
    let vi = v($node)
    let ii = (vs - vi)/100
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
