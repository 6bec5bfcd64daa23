pfd up and down widths against phase error
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include ../../spice/pfd.spice
.include ../../spice/charge_pump.spice
.param vsup=1.8
.temp 27
.param err=0

vdd vdd 0 {vsup}
vddp vddp 0 {vsup}

* ref and fb at 125 MHz through 50 ohm, fb later by err
vref refs 0 pulse(0 {vsup} 3n 50p 50p 3.95n 8n)
rref refs ref 50
vfb fbs 0 pulse(0 {vsup} {3n+err} 50p 50p 3.95n 8n)
rfb fbs fb 50

xpfd ref fb up upb dn dnb late vddp 0 pfd

* pump as the load, bias stand-in, trim 16, out held at 0.9 V
iref ibias 0 20u
xdiode ibias ibias vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcp up upb dn dnb out ibias 0 0 0 0 vdd vdd vdd 0 charge_pump
vout out 0 0.9

.control
set num_threads=1
let vs = 1.8
let hv = vs/2
foreach e -2n -1n -0.5n -0.1n -20p 0 20p 0.1n 0.5n 1n 2n
  alterparam err = $e
  reset
  tran 2p 24n
  echo "error $e"
  meas tran wup trig v(up) val=$&hv td=16.5n rise=1 targ v(up) val=$&hv td=16.5n fall=1
  meas tran wdn trig v(dn) val=$&hv td=16.5n rise=1 targ v(dn) val=$&hv td=16.5n fall=1
  meas tran wupb trig v(upb) val=$&hv td=16.5n fall=1 targ v(upb) val=$&hv td=16.5n rise=1
  meas tran wdnb trig v(dnb) val=$&hv td=16.5n fall=1 targ v(dnb) val=$&hv td=16.5n rise=1
  meas tran ipfd avg i(vddp) from=16n to=24n
  let net = wup - wdn
  print net
end
.endc
.end
