qvco held off by en with the bias running
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../../spice/coil.spice
.include ../../spice/qvco_core.spice
.include ../../spice/qvco.spice
.include ../../spice/bias.spice

.param coil_q=11
.param vsup=1.8

* bias enabled on its own supply, core enable low
vdd vdd 0 {vsup}
vddb vddb 0 {vsup}
vbias_en bias_en 0 {vsup}
ven en 0 0
xbias bias_en vbn ibias vbgn vbgp vcm vddb 0 bias

vctrl vctrl 0 {vsup/2}
vb0 band0 0 0
vb1 band1 0 0
vb2 band2 0 {vsup}
vb3 band3 0 0

xqvco ip in qp qn vctrl band0 band1 band2 band3 en vbgn vbgp vcm vdd 0 qvco

xcl_ip ip 0 sky130_fd_pr__cap_mim_m3_1 w=4.4 l=4.4
xcl_in in 0 sky130_fd_pr__cap_mim_m3_1 w=4.4 l=4.4
xcl_qp qp 0 sky130_fd_pr__cap_mim_m3_1 w=4.4 l=4.4
xcl_qn qn 0 sky130_fd_pr__cap_mim_m3_1 w=4.4 l=4.4

* the same kick as the running benches, to show the tank stays quiet
ikick in ip pwl 0 0 0.2n 0 0.25n 1m 0.35n 1m 0.4n 0

.control
set num_threads=1
option method=trap
op
let i_core_ua = -i(vdd)*1e6
let i_bias_ua = -i(vddb)*1e6
echo OFFSTATE core_supply_ua $&i_core_ua bias_supply_ua $&i_bias_ua vcm $&v(vcm) vbgp $&v(vbgp) ip $&v(ip) gp_ip $&v(xqvco.xcore.gp_ip) nrail $&v(xqvco.xcore.nrail)
tran 2p 10n 0 2p
let vdi = v(ip) - v(in)
meas tran kick_pp pp vdi from=0.3n to=2n
meas tran late_pp pp vdi from=8n to=10n
echo OFFSTATE diff_pp_after_kick $&kick_pp diff_pp_8_10ns $&late_pp
.endc

.end
