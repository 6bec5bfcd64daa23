charge_pump net charge at zero phase error, supply current and disabled leakage
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include ../../spice/pfd.spice
.include ../../spice/charge_pump.spice
.param vsup=1.8

vddp vddp 0 {vsup}
vddc vddc 0 {vsup}
vddx vddx 0 {vsup}

* ref and fb aligned at 125 MHz through 50 ohm
vref refs 0 pulse(0 {vsup} 3n 50p 50p 3.95n 8n)
rref refs ref 50
vfb fbs 0 pulse(0 {vsup} 3n 50p 50p 3.95n 8n)
rfb fbs fb 50

xpfd ref fb up upb dn dnb late vddp 0 pfd

* bias stand-in, trim 8
iref ibias 0 20u
xdiode ibias ibias vddp vddp sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
vhi hi 0 {vsup}
xcp up upb dn dnb out ibias 0 0 0 hi hi vddc 0 charge_pump
vout out 0 0.9

* second pump disabled, driven by the same pfd, out held at 0.9 V
xoff up upb dn dnb outx ibias 0 0 0 hi 0 vddx 0 charge_pump
voutx outx 0 0.9

.control
set num_threads=1
tran 2p 48n
meas tran qnet integ i(vout) from=32n to=40n
meas tran qnet2 integ i(vout) from=40n to=48n
meas tran icp avg i(vddc) from=32n to=40n
meas tran ioff avg i(vddx) from=32n to=40n
meas tran ileak avg i(voutx) from=32n to=40n
meas tran dummymax max v(xcp.dummy) from=32n to=40n
meas tran dummymin min v(xcp.dummy) from=32n to=40n
.endc
.end
