divider reset release to first fb edge
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.temp 27
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include ../../spice/pfd.spice
.include ../../spice/div2_cml.spice
.include ../../spice/div2_tspc.spice
.include ../../spice/div8.spice

.param vsup=1.8 fin=4.0e9 trel=3n

* supplies, one meter per stage
vdd vdd 0 {vsup}
vcml vdd vdd_cml 0
vtspc vdd vdd_tspc 0
vdiv8 vdd vdd_div8 0

* bias stand-in, 20 uA into the unit diode
ibias vdd vbn 20u
xunit vbn vbn 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* CML clock, 0.4 V peak-to-peak per side at vdd - 0.2 V, 100 ohm per side
vckp srcp 0 sin({vsup-0.2} 0.2 {fin})
vckn srcn 0 sin({vsup-0.2} -0.2 {fin})
rckp srcp ckp 100
rckn srcn ckn 100

* reset released at trel with a 50 ps edge, stepped over one ck4 period
vrst rsrc 0 pwl(0 {vsup} {trel} {vsup} {trel+50p} 0)
rrst rsrc rst 100

* the three stages wired as in the divider level, each on its own meter
xcml ckp ckn ck2 ck2b vbn rst vdd_cml 0 div2_cml
xtspc ck2 ck4 ck4b rst vdd_tspc 0 div2_tspc
xdiv8 ck4 fb rst vdd_div8 0 div8
cw_ck2 ck2 0 5f
cw_ck4 ck4 0 5f
cw_rst rst 0 10f
* fb into the PFD's receiver, ref held low
xpfd 0 fb up upb dn dnb late vdd 0 pfd

.control
set num_threads=1
option method=trap
set vh = 0.9
let tin = 1/4.0e9
foreach t 3.000n 3.125n 3.250n 3.375n 3.500n 3.625n 3.750n 3.875n
  alterparam trel=$t
  reset
  tran 2p 16n 0 2p
  let tfb1 = 0
  let tfb2 = 0
  let trelease = 0
  meas tran trelease when v(rst)=$vh fall=1
  meas tran tfb1 when v(fb)=$vh rise=1
  meas tran tfb2 when v(fb)=$vh rise=2
  let tstage = 0
  let tck2 = 0
  meas tran tstage when v(xtspc.rstd)=$vh fall=1
  meas tran tck2 when v(ck2)=$vh rise=1 from=$&trelease
  * TSPC reset release, and first full-swing ck2 edge, after rst
  let tspc_release = tstage - trelease
  let ck2_start = tck2 - trelease
  * release to first fb edge, and fb phase against the input clock
  let first = (tfb1 - trelease)/tin
  let phase = tfb1/tin
  let period = (tfb2 - tfb1)/tin
  echo "result release $t"
  print first phase period tspc_release ck2_start
end
.endc
.end
