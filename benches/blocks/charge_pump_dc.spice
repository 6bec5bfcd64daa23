charge_pump up and down currents against vout and trim
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../../spice/charge_pump.spice
.param vsup=1.8
.temp 27

vdd vdd 0 {vsup}
vdd2 vdd2 0 {vsup}

* bias stand-in, 20 uA into the unit diode pfet
iref ibias 0 20u
xdiode ibias ibias vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

vt0 trim0 0 0
vt1 trim1 0 0
vt2 trim2 0 0
vt3 trim3 0 0
vt4 trim4 0 {vsup}
ven en 0 {vsup}
vhi hi 0 {vsup}

* one swept output shared through ammeters
vo vo 0 0.9
vmu vo outu 0
vmd vo outd 0
vmi vo outi 0

* held up, source into out and sink into the dummy
xup hi 0 0 hi outu ibias trim0 trim1 trim2 trim3 trim4 en vdd 0 charge_pump

* held down
xdn 0 hi hi 0 outd ibias trim0 trim1 trim2 trim3 trim4 en vdd 0 charge_pump

* idle, both currents in the dummy, on its own supply
xidle 0 hi 0 hi outi ibias trim0 trim1 trim2 trim3 trim4 en vdd2 0 charge_pump

.control
set num_threads=1
let vs = 1.8
let vtop = vs - 0.35
foreach code 0 8 15 16 24 31
  let b0 = $code % 2
  let b1 = floor($code / 2) % 2
  let b2 = floor($code / 4) % 2
  let b3 = floor($code / 8) % 2
  let b4 = floor($code / 16) % 2
  alter vt0 dc = b0*vs
  alter vt1 dc = b1*vs
  alter vt2 dc = b2*vs
  alter vt3 dc = b3*vs
  alter vt4 dc = b4*vs
  dc vo 0.3 1.6 0.05
  let iup = -i(vmu)
  let idn = i(vmd)
  let mis = 200*(iup-idn)/(iup+idn)
  let isup = -i(vdd2)
  let track = v(xidle.dummy) - v(vo)
  echo "trim $code"
  meas dc iup035 find iup at=0.35
  meas dc iup090 find iup at=0.9
  meas dc iup145 find iup at=1.45
  meas dc idn035 find idn at=0.35
  meas dc idn090 find idn at=0.9
  meas dc idn145 find idn at=1.45
  meas dc mis035 find mis at=0.35
  meas dc mis090 find mis at=0.9
  meas dc mis145 find mis at=1.45
  meas dc isup090 find isup at=0.9
  meas dc iuptop find iup at=$&vtop
  meas dc idntop find idn at=$&vtop
  meas dc mistop find mis at=$&vtop
  meas dc mismax max mis from=0.35 to=$&vtop
  meas dc mismin min mis from=0.35 to=$&vtop
  meas dc track035 find track at=0.35
  meas dc track090 find track at=0.9
  meas dc track145 find track at=1.45
end
.endc
.end
