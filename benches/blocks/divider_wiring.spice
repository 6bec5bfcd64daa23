divider wiring level, count
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.temp 27
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include ../../spice/pfd.spice
.include ../../spice/div2_cml.spice
.include ../../spice/div2_tspc.spice
.include ../../spice/div8.spice
.include ../../spice/divider.spice

.param vsup=1.8 fin=4.7e9

* supply with its meter
vsupply vdd 0 {vsup}
vmeter vdd vdd_divider 0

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

xdivider ckp ckn fb vbn rst vdd_divider 0 divider
* fb into the PFD's receiver, ref held low
xpfd 0 fb up upb dn dnb late vdd 0 pfd

.control
set num_threads=1
option method=trap
set vh = 0.9
foreach f 4.7e9 3.5e9
  alterparam fin=$f
  reset
  let stop = 7.5n + 3.3*32/$f
  tran 2p $&stop 0 2p
  let tin = 1/$f

  * four fb edges, three periods in input cycles
  * Each measure is preset, since a failed one keeps its old value.
  let tfb1 = 0
  let tfb2 = 0
  let tfb3 = 0
  let tfb4 = 0
  meas tran tfb1 when v(fb)=$vh rise=1
  meas tran tfb2 when v(fb)=$vh rise=2
  meas tran tfb3 when v(fb)=$vh rise=3
  meas tran tfb4 when v(fb)=$vh rise=4
  let cycles = vector(3)
  let cycles[0] = (tfb2 - tfb1)/tin
  let cycles[1] = (tfb3 - tfb2)/tin
  let cycles[2] = (tfb4 - tfb3)/tin
  let miscounts = 0
  let j = 0
  repeat 3
    if abs(cycles[j] - 32) > 0.25
      let miscounts = miscounts + 1
    end
    let j = j + 1
  end

  meas tran idivider avg i(vmeter) from=$&tfb1 to=$&tfb4
  echo "result fin $f"
  print cycles[0] cycles[1] cycles[2]
  print miscounts idivider
end
.endc
.end
