clk_buffer duty cycle and crossing delay under device mismatch, 30 samples at 4.0 GHz
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt_mm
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
set rndseed=11
let tstart = 4e-9
let f0 = 4e9
let tstop = tstart + 16/f0
let duties = vector(30)
let delays = vector(30)
let k = 0
while k < 30
  reset
  tran 0.5p $&tstop $&tstart 1p
  meas tran t_r1 when v(outp)=v(outn) rise=2 td=$&tstart
  meas tran t_f1 when v(outp)=v(outn) fall=1 td=$&t_r1
  meas tran t_r9 when v(outp)=v(outn) rise=10 td=$&tstart
  meas tran idd avg i(vdd) from=$&tstart to=$&tstop
  meas tran t_in when v(inp)=v(inn) rise=2 td=$&tstart
  meas tran t_out when v(outp)=v(outn) rise=1 td=$&t_in
  let duty = 100*(t_f1 - t_r1)/((t_r9 - t_r1)/8)
  let idd_ma = -1000*idd
  let delay_ps = 1e12*(t_out - t_in)
  echo "RESULT sample $&k: duty $&duty %, delay $&delay_ps ps, supply $&idd_ma mA"
  let duties[k] = duty
  let delays[k] = delay_ps
  let k = k + 1
end
let duty_mean = mean(duties)
let duty_sigma = sqrt(mean((duties - duty_mean)^2))
let duty_min = vecmin(duties)
let duty_max = vecmax(duties)
echo "RESULT duty mean $&duty_mean %, sigma $&duty_sigma %, range $&duty_min to $&duty_max %"

* The delay spread sets each output's share of the I/Q error.
let delay_mean = mean(delays)
let delay_sigma = sqrt(mean((delays - delay_mean)^2))
echo "RESULT delay mean $&delay_mean ps, sigma $&delay_sigma ps"
.endc
.end
