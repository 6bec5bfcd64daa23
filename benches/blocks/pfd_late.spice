pfd late flag against phase error
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include ../../spice/pfd.spice
.include ../../spice/charge_pump.spice
.param vsup=1.8
.temp 27
.param err=0

vdd vdd 0 {vsup}

* ref and fb at 125 MHz through 50 ohm, fb later by err
vref refs 0 pulse(0 {vsup} 3n 50p 50p 3.95n 8n)
rref refs ref 50
vfb fbs 0 pulse(0 {vsup} {3n+err} 50p 50p 3.95n 8n)
rfb fbs fb 50

xpfd ref fb up upb dn dnb late vdd 0 pfd

* late drives one kit flip-flop of the logic, clocked by ref
xsync ref late vdd 0 0 vdd vdd lsync sky130_fd_sc_hd__dfrtp_1

* pump as the load, bias stand-in and trim 16
iref ibias 0 20u
xdiode ibias ibias vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcp up upb dn dnb out ibias 0 0 0 0 vdd vdd vdd 0 charge_pump
vout out 0 0.9

.control
set num_threads=1
let vs = 1.8
let hv = vs/2
foreach e -3n -1.5n -0.5n 0.5n 1.5n 3n
  alterparam err = $e
  reset
  tran 2p 36n
  echo "error $e"
  let early = 0
  if $e < 0
    let early = $e
  end
  let ts1 = 24n + early
  let ts2 = 32n + early
  meas tran late1 find v(late) at=$&ts1
  meas tran late2 find v(late) at=$&ts2
  meas tran dchk trig v(xpfd.any) val=$&hv td=16n rise=1 targ v(xpfd.chk) val=$&hv td=16n rise=1
end
.endc
.end
