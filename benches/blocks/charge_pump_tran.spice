charge_pump net charge at zero phase error and switch timing
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include ../../spice/bias.spice
.include ../../spice/pfd.spice
.include ../../spice/charge_pump.spice
.temp 27
.param vsup=1.8
vddp vddp 0 {vsup}
vddc vddc 0 {vsup}

* bias block on the PFD's supply, pump on its own
xb vddp vbn ibias vbgn vbgp vcm vddp 0 bias

* ref and fb aligned at 125 MHz through 50 ohm
vref refs 0 pulse(0 {vsup} 3n 50p 50p 3.95n 8n)
rref refs ref 50
vfb fbs 0 pulse(0 {vsup} 3n 50p 50p 3.95n 8n)
rfb fbs fb 50
xpfd ref fb up upb dn dnb late vddp 0 pfd

* trim 16, out held
xcp up upb dn dnb out ibias 0 0 0 0 vddp vddp vddc 0 charge_pump
vout out 0 0.9
.control
set num_threads=1
tran 2p 32n
meas tran qnet integ i(vout) from=16n to=24n
meas tran qnet2 integ i(vout) from=24n to=32n
let hv = 0.9
meas tran tup when v(up)=hv rise=3
meas tran tupb when v(upb)=hv fall=3
meas tran tdn when v(dn)=hv rise=3
meas tran tdnb when v(dnb)=hv fall=3
meas tran tupf when v(up)=hv fall=3
meas tran tupbf when v(upb)=hv rise=3
meas tran tdnf when v(dn)=hv fall=3
meas tran tdnbf when v(dnb)=hv rise=3
meas tran spmax max v(xcp.sp) from=16n to=24n
meas tran spmin min v(xcp.sp) from=16n to=24n
meas tran snmax max v(xcp.sn) from=16n to=24n
meas tran snmin min v(xcp.sn) from=16n to=24n
print (tupb-tup) (tdnb-tdn) (tupbf-tupf) (tdnbf-tdnf)
.endc
.end
