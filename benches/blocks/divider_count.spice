divider count
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.temp 27
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include ../../spice/pfd.spice
.include ../../spice/div2_cml.spice
.include ../../spice/div2_tspc.spice
.include ../../spice/div8.spice

.param vsup=1.8 fin=4.7e9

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

* reset released at 3 ns with a 50 ps edge
vrst rsrc 0 pwl(0 {vsup} 3n {vsup} 3.05n 0)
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
foreach f 4.75e9 3.3e9
  alterparam fin=$f
  reset
  let stop = 7.5n + 4.3*32/$f
  tran 2p $&stop 0 2p
  let tin = 1/$f

  * five fb edges, four periods in input cycles
  * Each measure is preset, since a failed one keeps its old value.
  let tfb1 = 0
  let tfb2 = 0
  let tfb3 = 0
  let tfb4 = 0
  let tfb5 = 0
  meas tran tfb1 when v(fb)=$vh rise=1
  meas tran tfb2 when v(fb)=$vh rise=2
  meas tran tfb3 when v(fb)=$vh rise=3
  meas tran tfb4 when v(fb)=$vh rise=4
  meas tran tfb5 when v(fb)=$vh rise=5
  let cycles = vector(4)
  let cycles[0] = (tfb2 - tfb1)/tin
  let cycles[1] = (tfb3 - tfb2)/tin
  let cycles[2] = (tfb4 - tfb3)/tin
  let cycles[3] = (tfb5 - tfb4)/tin
  let miscounts = 0
  let j = 0
  repeat 4
    if abs(cycles[j] - 32) > 0.25
      let miscounts = miscounts + 1
    end
    let j = j + 1
  end

  * release to first fb edge, in input cycles
  meas tran trelease when v(rst)=$vh fall=1
  let first = (tfb1 - trelease)/tin

  * latency from the input edge that launches fb, stage by stage
  * The slave opens on the falling crossing of ckp - ckn, and each stage's
  * delay is shorter than the spacing of the edges it is searched among.
  meas tran tck4 when v(ck4)=$vh rise=last to=$&tfb3
  meas tran tck2 when v(ck2)=$vh rise=last to=$&tck4
  meas tran tslave when v(xcml.sp)=v(xcml.sn) rise=last to=$&tck2
  meas tran tin0 when v(ckp)=v(ckn) fall=last to=$&tslave
  let latency = tfb3 - tin0

  * stage currents over whole fb periods
  meas tran icml avg i(vcml) from=$&tfb1 to=$&tfb5
  meas tran itspc avg i(vtspc) from=$&tfb1 to=$&tfb5
  meas tran idiv8 avg i(vdiv8) from=$&tfb1 to=$&tfb5

  echo "result fin $f"
  print cycles[0] cycles[1] cycles[2] cycles[3]
  print miscounts first latency icml itspc idiv8
end
.endc
.end
