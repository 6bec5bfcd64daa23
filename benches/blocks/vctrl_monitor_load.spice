vctrl_monitor load on vctrl
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../../spice/vctrl_monitor.spice

.param vdd=1.8
.temp 27
vdd vdd 0 {vdd}

* bias block stand-in
xmbias ibias ibias vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
ibias ibias 0 20u

ven en_src 0 {vdd}
ren en_src en 1k

* one monitor for each vctrl level, across and beyond both thresholds
v1 vc1 0 dc 0.1 ac 1
v2 vc2 0 dc 0.3 ac 1
v3 vc3 0 dc 0.4 ac 1
v4 vc4 0 dc 0.5 ac 1
v5 vc5 0 dc {vdd/2} ac 1
v6 vc6 0 dc {vdd-0.5} ac 1
v7 vc7 0 dc {vdd-0.4} ac 1
v8 vc8 0 dc {vdd-0.3} ac 1
v9 vc9 0 dc {vdd-0.1} ac 1
x1 vc1 low1 high1 en ibias vdd 0 vctrl_monitor
x2 vc2 low2 high2 en ibias vdd 0 vctrl_monitor
x3 vc3 low3 high3 en ibias vdd 0 vctrl_monitor
x4 vc4 low4 high4 en ibias vdd 0 vctrl_monitor
x5 vc5 low5 high5 en ibias vdd 0 vctrl_monitor
x6 vc6 low6 high6 en ibias vdd 0 vctrl_monitor
x7 vc7 low7 high7 en ibias vdd 0 vctrl_monitor
x8 vc8 low8 high8 en ibias vdd 0 vctrl_monitor
x9 vc9 low9 high9 en ibias vdd 0 vctrl_monitor

.control
set num_threads=1
op
let idc = vector(9)
let idc[0] = abs(i(v1))
let idc[1] = abs(i(v2))
let idc[2] = abs(i(v3))
let idc[3] = abs(i(v4))
let idc[4] = abs(i(v5))
let idc[5] = abs(i(v6))
let idc[6] = abs(i(v7))
let idc[7] = abs(i(v8))
let idc[8] = abs(i(v9))
let idc_max_pa = 1e12*maximum(idc)
echo idc_max_pa = $&idc_max_pa

ac lin 1 1e6 1e6
let w = 2*pi*1e6
let cin = vector(9)
let cin[0] = -imag(i(v1))/w
let cin[1] = -imag(i(v2))/w
let cin[2] = -imag(i(v3))/w
let cin[3] = -imag(i(v4))/w
let cin[4] = -imag(i(v5))/w
let cin[5] = -imag(i(v6))/w
let cin[6] = -imag(i(v7))/w
let cin[7] = -imag(i(v8))/w
let cin[8] = -imag(i(v9))/w
let cin_ff = 1e15*cin
print cin_ff
let cin_max_ff = maximum(cin_ff)
let cin_min_ff = minimum(cin_ff)
echo cin_max_ff = $&cin_max_ff
echo cin_min_ff = $&cin_min_ff
.endc
.end
