vigiq divider count at both ends of the tuning range
.include $ROOT/spice/divider.spice

.param fin=3.3e9 amp=0.4 rsrc=150

vdd vdd 0 {vdd}
vdiv vdd vdd_div 0

* bias block, enabled from the start
xbias vdd vbn ibias vbgn vbgp vcm vdd 0 bias

* tank-like drive
* a sine a node around the bias block's common mode, through 150 ohm
vtp tp vcm sin(0 {amp} {fin})
vtn tn vcm sin(0 {-amp} {fin})
rtp tp ip {rsrc}
rtn tn in {rsrc}

* receiver with its loads on the I tank
xrx ip in ckp ckn vbn vdd 0 div_input
xrot ckp ckn vcm vcm q_leads 0 vbn vdd 0 rotation_detect

* reset released at 2 ns through a logic output's resistance
vrst rsrc 0 pwl(0 {vdd} 2n {vdd} 2.05n 0)
rrst rsrc rst 1k

xdiv ckp ckn fb vbn rst vdd_div 0 divider

* fb into the PFD's receiver, ref held low
xpfd 0 fb up upb dn dnb late vdd 0 pfd

.control
set num_threads=1
option method=trap
let periods = 8
let miscounts = 0
let power = 0
let duty_low = 100
let duty_high = 0
* both ends of the range from 0.4 V a node, then the bottom from the weakest code's swing
let run = 0
let drive = 0.4
foreach f 3.3e9 4.75e9 3.3e9
  alterparam fin=$f
  * Four periods show whether the weak drive divides, and keep the run short.
  if run = 2
    alterparam amp=0.12
    let drive = 0.12
    let periods = 4
  end
  let run = run + 1
  reset
  let tstop = 4n + (periods + 2)*32/$f
  tran 5p $&tstop 0 5p
  linearize v(fb) v(vdd) i(vdiv)
  let vh = 0.5*mean(v(vdd))

  * fb rising edges after the release
  * A search with meas would fail and keep an old value when fb stops, so the
  * edges are found point by point and a missing edge counts as a miscount.
  let high = v(fb) gt vh
  let n = length(high)
  let rising = high[1,n-1] - high[0,n-2]
  let t = time[1,n-1]
  let edges = vector(periods + 1)
  let m = 0
  let k = 0
  while k < n - 1
    if rising[k] > 0.5
      if t[k] > 2.1n
        if m < periods + 1
          let edges[m] = t[k]
          let m = m + 1
        end
      end
    end
    let k = k + 1
  end

  * input cycles in each output cycle
  let wrong = periods
  if m > 1
    let cycles = (edges[1,m-1] - edges[0,m-2])*$f
    let wrong = periods - (m - 1) + length(cycles)*mean(abs(cycles - 32) gt 0.25)
    print cycles
  end
  echo "fin $f, $&drive V a node: $&m fb edges, $&wrong wrong output cycles"
  let miscounts = miscounts + wrong

  * divider supply power over the counted cycles
  if m > 1
    let window = (time ge edges[0]) * (time le edges[m-1])
    let power = 1e3*mean(v(vdd))*mean(i(vdiv)*window)/mean(window)
    echo "fin $f, $&drive V a node: divider power $&power mW"

    * fb duty cycle over the same whole periods
    let duty = 100*mean(high*window)/mean(window)
    echo "fin $f, $&drive V a node: fb duty $&duty %"
    if duty < duty_low
      let duty_low = duty
    end
    if duty > duty_high
      let duty_high = duty
    end
  end
end
echo "miscounts = $&miscounts"
if duty_high > 0
  echo "fb_duty_min_pct = $&duty_low"
  echo "fb_duty_max_pct = $&duty_high"
end
.endc
.end
