rotation_detect enable and disable with Q leading by 90 degrees at 4.0 GHz
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../../spice/div_input.spice
.include ../../spice/rotation_detect.spice

.param supply=1.8 freq=4e9 cm=1.0 amp=0.5 qphase=90

* div2_cml clock input equivalent, 4 um a side on a 0.8 mA tail
.subckt rotation_detect_bench_clock_pair gp gn vbn vdd vss
xp dn gp s vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xn dp gn s vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xt s vbn vss vss sky130_fd_pr__nfet_01v8 w=40 l=0.5 nf=4 ad=5.8 as=8.7 pd=43.2 ps=64.8
xrp vdd dp vss sky130_fd_pr__res_high_po_5p73 l=8
xrn vdd dn vss sky130_fd_pr__res_high_po_5p73 l=8
cwp gp vss 10f
cwn gn vss 10f
.ends rotation_detect_bench_clock_pair

* supply and bias stand-in
vdd vdd 0 {supply}
iref 0 vbn 20u
xunit vbn vbn 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* tank stand-ins, 100 ohm a side
vip sip 0 sin({cm} {amp} {freq} 0 0 0)
vin sin 0 sin({cm} {amp} {freq} 0 0 180)
vqp sqp 0 sin({cm} {amp} {freq} 0 0 {qphase})
vqn sqn 0 sin({cm} {amp} {freq} 0 0 {qphase+180})
rip sip ip 100
rin sin in 100
rqp sqp qp 100
rqn sqn qn 100

* enable at 2 ns, disable at 12 ns, 50 ps edges
ven ensrc 0 pwl(0 0 2n 0 2.05n {supply} 12n {supply} 12.05n 0)
ren ensrc en 1k

* receivers and their other loads
xdi ip in ickp ickn vbn vdd 0 div_input
xdiv ickp ickn vbn vdd 0 rotation_detect_bench_clock_pair
xdq qp qn qdp qdn vbn vdd 0 div_input
xdummy qdp qdn vbn vdd 0 rotation_detect_bench_clock_pair

* detector under test
vmr vdd vdd_r 0
xrot ickp ickn qdp qdn q_leads en vbn vdd_r 0 rotation_detect
cload q_leads 0 5f

.temp 27
.options method=trap

.control
set num_threads=1
tran 0.5p 16n 0 1p
meas tran idd_off1 avg i(vmr) from=0.5n to=1.9n
meas tran idd_on avg i(vmr) from=8n to=11.9n
meas tran idd_off2 avg i(vmr) from=14n to=16n
meas tran q_off1 max v(q_leads) from=0 to=1.9n
meas tran t_en when v(en)=0.9 rise=1
meas tran t_q when v(q_leads)=0.9 rise=1
meas tran q_on_min min v(q_leads) from=4n to=11.9n
meas tran t_dis when v(en)=0.9 fall=1
meas tran t_qf when v(q_leads)=0.9 fall=1
meas tran q_off2 max v(q_leads) from=13n to=16n
meas tran vbn_ref avg v(vbn) from=1n to=1.9n
meas tran vbn_min min v(vbn) from=1.9n to=16n
meas tran vbn_max max v(vbn) from=1.9n to=16n
let vbn_dip_mv = 1000*(vbn_ref - vbn_min)
let vbn_peak_mv = 1000*(vbn_max - vbn_ref)
let idd_off1_ua = 1e6*idd_off1
let idd_on_ua = 1e6*idd_on
let idd_off2_ua = 1e6*idd_off2
let settle_ns = 1e9*(t_q - t_en)
let release_ns = 1e9*(t_qf - t_dis)
echo "RESULT enable sequence, Q leading by 90 degrees"
print idd_off1_ua q_off1 settle_ns q_on_min idd_on_ua release_ns q_off2 idd_off2_ua vbn_dip_mv vbn_peak_mv
.endc
.end
