div2_cml clock input capacitance against a 4 um pair, tt
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.temp 27
.include ../../spice/div2_cml.spice

.param vsup=1.8

vdd vdd 0 {vsup}
ibias vdd vbn 20u
xunit vbn vbn 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* differential small signal at the CML common mode
vckp ckp 0 dc {vsup-0.2} ac 0.5
vckn ckn 0 dc {vsup-0.2} ac 0.5 180
vrst rst 0 0
xd ckp ckn out outb vbn rst vdd 0 div2_cml
cout out 0 5f
coutb outb 0 2f

* reference, nfet_01v8 pair 4 um each side with a 0.5 mA tail and 1 kohm loads
vrp rp 0 dc {vsup-0.2} ac 0.5
vrn rn 0 dc {vsup-0.2} ac 0.5 180
xr1 dr1 rp tr 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xr2 dr2 rn tr 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xrt tr vbn 0 0 sky130_fd_pr__nfet_01v8 w=25 l=0.5 nf=1 ad=7.25 as=7.25 pd=50.6 ps=50.6
rl1 vdd dr1 1k
rl2 vdd dr2 1k

.control
set num_threads=1
ac lin 3 3.5e9 4.7e9
let cdiv = -imag(i(vckp))/(2*pi*frequency*0.5)
let cref = -imag(i(vrp))/(2*pi*frequency*0.5)
print frequency cdiv cref
.endc
.end
