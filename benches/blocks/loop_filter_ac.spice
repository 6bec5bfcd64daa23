loop_filter impedance and transfer
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../../spice/loop_filter.spice
.include ../../spice/vctrl_monitor.spice

.param vdd=1.8
.temp 27
vdd vdd 0 {vdd}

* bias block stand-in for the monitor
xmbias ibias ibias vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
ibias ibias 0 20u

* filter driven by an ac current at in
* 1 Gohm only sets the dc level of the pump node
xz in vctrl 0 0 0 vdd 0 loop_filter
iac 0 in dc 0 ac 1
rdc in mid 1g
vmid mid 0 {vdd/2}
cvar vctrl 0 0.65p
xmon vctrl low high vdd ibias vdd 0 vctrl_monitor

* second copy measures the whole vctrl capacitance with in held
xc inc vctrlc 0 0 0 vdd 0 loop_filter
vinc inc 0 {vdd/2}
vvc vctrlc 0 dc {vdd/2} ac 1
cvarc vctrlc 0 0.65p
xmonc vctrlc lowc highc vdd ibias vdd 0 vctrl_monitor

.control
set num_threads=1
ac dec 50 1k 1g
let zmag = abs(v(in))
let zph = 180/pi*cphase(v(in))
let hmag = abs(v(vctrl)/v(in))
let tau3 = imag(v(in)/v(vctrl))/(2*pi*frequency)
let cvctrl = -imag(i(vvc))/(2*pi*frequency)
meas ac z_1m9_kohm find zmag at=1.9e6
meas ac z_phase_1m9_deg find zph at=1.9e6
meas ac h_1m9 find hmag at=1.9e6
meas ac h_3db_mhz when hmag=0.7071 fall=1
meas ac tau3_s find tau3 at=1.9e6
meas ac cvctrl_f find cvctrl at=1.9e6
meas ac z_10k find zmag at=1e4
meas ac phase_max_deg max zph from=1e4 to=1e8
let zslope = deriv(zph)
meas ac f_phase_max_mhz when zslope=0 from=1e4 to=1e8
let z_1m9_kohm = z_1m9_kohm/1e3
let h_3db_mhz = h_3db_mhz/1e6
let f_phase_max_mhz = f_phase_max_mhz/1e6
let fp3_mhz = 1/(2*pi*tau3_s)/1e6
let cvctrl_pf = cvctrl_f*1e12
let cin_pf = 1/(2*pi*1e4*z_10k)*1e12
echo z_1m9_kohm = $&z_1m9_kohm
echo z_phase_1m9_deg = $&z_phase_1m9_deg
echo h_1m9 = $&h_1m9
echo h_3db_mhz = $&h_3db_mhz
echo f_phase_max_mhz = $&f_phase_max_mhz
echo phase_max_deg = $&phase_max_deg
echo fp3_mhz = $&fp3_mhz
echo cvctrl_pf = $&cvctrl_pf
echo cin_pf = $&cin_pf

* zero and second pole from the peak of the impedance phase
let lead = (phase_max_deg + 90)*pi/180
let spread = sqrt((1 + sin(lead))/(1 - sin(lead)))
let fz_mhz = f_phase_max_mhz/spread
let fp2_mhz = f_phase_max_mhz*spread
echo fz_mhz = $&fz_mhz
echo fp2_mhz = $&fp2_mhz
.endc
.end
