* behavioural oscillator and divide-by-32, bench side only

* Fitted at the corner from the transistor oscillator: f = f0 + k1*(v - v0) + k2*(v - v0)^2 at the
* locked code, and cvar, the small-signal capacitance that the varactors put on vctrl. phase0 is the
* starting phase in feedback cycles.
.subckt vco_divider_behav vctrl fb vdd vss f0=4e9 k1=200e6 k2=0 v0=0.9 cvar=0.65p phase0=0 ratio=32 sharpness=25

* phase in feedback cycles, on 1 nF
* The current is off at the operating point, so the node starts at zero. XSPICE's integrator would do
* the same, but it cuts ngspice's trtol to 1 for the whole circuit and triples the step count.
bphase vss phase i = (time > 0 ? 1e-9 : 0) * ({f0} + {k1}*(v(vctrl,vss) - {v0}) + {k2}*(v(vctrl,vss) - {v0})**2) / {ratio}
cphase phase vss 1n
rphase phase vss 1e12

* feedback edge at each whole cycle, through about the output resistance of div8
bfb fb_source vss v = v(vdd,vss) / 2 * (1 + tanh({sharpness} * sin(2 * pi * (v(phase,vss) + {phase0}))))
rfb fb_source fb 2k

* varactor load
cvar vctrl vss {cvar}
.ends
