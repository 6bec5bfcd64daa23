clk_buffer swap step at 4.0 GHz: polarity before and after, disturbance on vbn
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

* swap rises at 10 ns with a 50 ps edge, after the bias has settled
vswap swapsrc 0 pwl(0 0 10n 0 10.05n {supply})
rswap swapsrc swap 1k

xdut inp inn outp outn swap vbn vdd 0 clk_buffer

* 100 fF MIM a side
xcp outp 0 sky130_fd_pr__cap_mim_m3_1 w=6.9 l=6.9
xcn outn 0 sky130_fd_pr__cap_mim_m3_1 w=6.9 l=6.9

.options method=trap

.control
set num_threads=1
tran 0.5p 40n 0 1p
let corr = (v(outp)-v(outn))*(v(inp)-v(inn))
meas tran vbn_ref avg v(vbn) from=8n to=9.9n
meas tran vbn_min min v(vbn) from=9.9n to=40n
meas tran vbn_max max v(vbn) from=9.9n to=40n
meas tran vbn_end avg v(vbn) from=36n to=40n
meas tran idd_before avg i(vdd) from=8n to=9.9n
meas tran idd_after avg i(vdd) from=36n to=40n
meas tran corr_before avg corr from=8n to=9.9n
meas tran corr_after avg corr from=36n to=40n
let vbn_dip_mv = 1000*(vbn_ref - vbn_min)
let vbn_peak_mv = 1000*(vbn_max - vbn_ref)
let vbn_end_mv = 1000*(vbn_end - vbn_ref)
let idd_before_ma = -1000*idd_before
let idd_after_ma = -1000*idd_after
echo "RESULT swap step: polarity sign before and after, vbn disturbance"
print corr_before corr_after idd_before_ma idd_after_ma vbn_dip_mv vbn_peak_mv vbn_end_mv
.endc
.end
