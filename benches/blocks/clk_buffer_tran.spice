clk_buffer at 4.0 GHz: current, swing, duty, delay, input capacitance, swap
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.temp 27
.include ../../spice/clk_buffer.spice

.param supply=1.8 freq=4e9 cm=1.0 amp=0.5 swapv=0

* supply and bias stand-in
vdd vdd 0 {supply}
iref 0 vbn 20u
xunit vbn vbn 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* tank stand-in, 100 ohm a side
vsp srcp 0 sin({cm} {amp} {freq} 0 0 0)
vsn srcn 0 sin({cm} {amp} {freq} 0 0 180)
rsp srcp inp 100
rsn srcn inn 100

* polarity select through a real edge
vswap swapsrc 0 {swapv*supply}
rswap swapsrc swap 1k

xdut inp inn outp outn swap vbn vdd 0 clk_buffer

* 100 fF MIM a side
xcp outp 0 sky130_fd_pr__cap_mim_m3_1 w=6.9 l=6.9
xcn outn 0 sky130_fd_pr__cap_mim_m3_1 w=6.9 l=6.9

.options method=trap

.control
set num_threads=1
let tstart = 4e-9

* each case: common mode, amplitude, swap
let cases_cm  = vector(5)
let cases_amp = vector(5)
let cases_sw  = vector(5)
compose cases_cm  values 1.0 1.0 0.9 1.1 0.9
compose cases_amp values 0.5 0.5 0.3 0.7 0.7
compose cases_sw  values 0   1   0   0   1

let k = 0
while k < 5
  let c_cm = cases_cm[k]
  let c_amp = cases_amp[k]
  let c_sw = cases_sw[k]
  alterparam cm = $&c_cm
  alterparam amp = $&c_amp
  alterparam swapv = $&c_sw
  reset
  let f0 = 4e9
  let tstop = tstart + 16/f0
  tran 0.5p $&tstop $&tstart 1p

  meas tran idd avg i(vdd) from=$&tstart to=$&tstop
  meas tran outp_max max v(outp) from=$&tstart to=$&tstop
  meas tran outp_min min v(outp) from=$&tstart to=$&tstop
  meas tran outn_max max v(outn) from=$&tstart to=$&tstop
  meas tran outn_min min v(outn) from=$&tstart to=$&tstop
  meas tran outp_avg avg v(outp) from=$&tstart to=$&tstop
  meas tran outn_avg avg v(outn) from=$&tstart to=$&tstop
  meas tran src_min_a min v(xdut.src_a) from=$&tstart to=$&tstop
  meas tran src_min_b min v(xdut.src_b) from=$&tstart to=$&tstop
  meas tran tail_avg avg v(xdut.tail) from=$&tstart to=$&tstop
  meas tran tail_min min v(xdut.tail) from=$&tstart to=$&tstop
  meas tran t_in when v(inp)=v(inn) rise=2 td=$&tstart
  meas tran t_r1 when v(outp)=v(outn) rise=2 td=$&tstart
  meas tran t_f1 when v(outp)=v(outn) fall=1 td=$&t_r1
  meas tran t_r9 when v(outp)=v(outn) rise=10 td=$&tstart
  meas tran t_inf when v(inp)=v(inn) fall=1 td=$&t_in

  let period = (t_r9 - t_r1)/8
  let duty = 100*(t_f1 - t_r1)/period
  let swing_p = outp_max - outp_min
  let swing_n = outn_max - outn_min
  let out_cm = (outp_avg + outn_avg)/2

  * delay from the input crossing to the output crossing of the same sense
  if c_sw = 0
    let delay = t_r1 - t_in
  else
    let delay = t_r1 - t_inf
  end
  if delay < 0
    let delay = delay + period
  end
  if delay > period
    let delay = delay - period
  end

  * polarity: correlation of output and input differences
  let corr = mean((v(outp)-v(outn))*(v(inp)-v(inn)))

  let idd_ma = -1000*idd
  let delay_ps = 1e12*delay
  echo "RESULT case $&k: cm $&c_cm V, amplitude $&c_amp V, swap $&c_sw"
  print idd_ma swing_p swing_n out_cm duty delay_ps corr src_min_a src_min_b tail_avg tail_min

  * input capacitance per node at the fundamental
  linearize v(inp) v(srcp)
  let ph = 2*pi*f0*time
  let vi = v(inp)
  let ii = (v(srcp) - v(inp))/100
  let vr = mean(vi*cos(ph))
  let vq = -mean(vi*sin(ph))
  let ir = mean(ii*cos(ph))
  let iq = -mean(ii*sin(ph))
  let cin_ff = 1e15*(iq*vr - ir*vq)/(vr^2 + vq^2)/(2*pi*f0)
  print cin_ff
  let k = k + 1
end
.endc
.end
