qvco varactor cell, C and Q at 4 GHz against vctrl
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.temp 27

* gate on a tank-like node at 1.0 V, well on vctrl
vctrl vctrl 0 0.9

* source and drain on vss, as for the lower group in qvco_core
vg_sd0 g_sd0 0 dc 1.0 ac 1
xv_sd0 0 g_sd0 0 vctrl sky130_fd_pr__pfet_01v8 w=10 l=0.35 nf=2 ad=1.45 as=2.9 pd=10.6 ps=21.2

* source and drain on vctrl, the hookup we dropped
vg_sdc g_sdc 0 dc 1.0 ac 1
xv_sdc vctrl g_sdc vctrl vctrl sky130_fd_pr__pfet_01v8 w=10 l=0.35 nf=2 ad=1.45 as=2.9 pd=10.6 ps=21.2

* one 190 um instance against the same area as repeated 10 um cells
vg_wide g_wide 0 dc 1.0 ac 1
xv_wide 0 g_wide 0 vctrl sky130_fd_pr__pfet_01v8 w=190 l=0.35 nf=38 ad=27.6 as=28.7 pd=204 ps=212

.control
set num_threads=1
foreach vg 0.6 1.0 1.4
  alter vg_sd0 dc = $vg
  alter vg_sdc dc = $vg
  alter vg_wide dc = $vg
  foreach vc 0.35 0.6 0.9 1.2 1.45
    alter vctrl dc = $vc
    ac lin 1 4e9 4e9
    let c_sd0 = -imag(i(vg_sd0))/(2*pi*4e9)*1e15
    let q_sd0 = imag(i(vg_sd0))/real(i(vg_sd0))
    let c_sdc = -imag(i(vg_sdc))/(2*pi*4e9)*1e15
    let q_sdc = imag(i(vg_sdc))/real(i(vg_sdc))
    let q_wide = imag(i(vg_wide))/real(i(vg_wide))
    echo VAR vgate $vg vctrl $vc c_fF_sd_vss $&c_sd0 q $&q_sd0 c_fF_sd_vctrl $&c_sdc q $&q_sdc q_190um_single $&q_wide
  end
end
.endc

.end
