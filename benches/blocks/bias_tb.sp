bias block outputs, vcm load regulation and disable state
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.temp 27
.include ../../spice/bias.spice

.param vsup=1.8

vdd vdd 0 {vsup}
ven en 0 {vsup}
xbias en vbn ibias vbgn vbgp vcm vdd 0 bias

* unit mirror loads from the shared conventions
xln dn vbn 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
vdn dn 0 0.5
xlp dp ibias vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
vdp dp 0 1.0

* vcm load, positive values draw current out of vcm
ivcm vcm 0 0

.control
set num_threads=1
op
let i_vbn_ua = -i(vdn)*1e6
let i_ibias_ua = i(vdp)*1e6
let i_block_ma = -i(vdd)*1e3 - i_ibias_ua*1e-3
echo BIAS vbn $&v(vbn) ibias $&v(ibias) vbgn $&v(vbgn) vbgp $&v(vbgp) vcm $&v(vcm)
echo BIAS unit_nmos_ua $&i_vbn_ua unit_pmos_ua $&i_ibias_ua block_ma $&i_block_ma
let vsg_rep = v(vdd) - v(xbias.gp_rep)
let vgs_rep = v(xbias.gn_rep)
echo BIAS replica_nmos_vgs $&vgs_rep replica_pmos_vsg $&vsg_rep
let vcm0v = v(vcm)
set vcm0 = $&vcm0v
foreach il -0.6m -0.4m -0.2m 0.2m 0.4m 0.6m
  alter ivcm dc = $il
  op
  let dv_mv = (v(vcm) - $vcm0)*1e3
  echo VCMLOAD i_out $il dvcm_mv $&dv_mv
end
alter ivcm dc = 0

foreach vs 1.71 1.8 1.89
  alter vdd dc = $vs
  op
  let i_vbn_ua = -i(vdn)*1e6
  echo SUPPLY vdd $vs unit_nmos_ua $&i_vbn_ua vcm $&v(vcm) vbgn $&v(vbgn) vbgp $&v(vbgp)
end
alter vdd dc = 1.8

alter ven dc = 0
op
let i_off_na = -i(vdd)*1e9 - i(vdp)*1e9
echo OFF vbn $&v(vbn) ibias $&v(ibias) vbgn $&v(vbgn) vbgp $&v(vbgp) vcm $&v(vcm) supply_na $&i_off_na
.endc

.end
