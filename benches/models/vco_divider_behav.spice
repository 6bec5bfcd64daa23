* behavioural oscillator and divide-by-32, bench side only

* Fitted at the corner from the transistor oscillator: f = f0 + k1*(v - v0) + k2*(v - v0)^2 at the
* locked code, and cvar, the small-signal capacitance that the varactors put on vctrl. phase0 is the
* starting phase in feedback cycles.
.subckt vco_divider_behav vctrl fb vdd vss f0=4e9 k1=200e6 k2=0 v0=0.9 cvar=0.65p phase0=0 ratio=32 sharpness=25

* phase in feedback cycles
bfrequency frequency vss v = ({f0} + {k1}*(v(vctrl,vss) - {v0}) + {k2}*(v(vctrl,vss) - {v0})**2) / {ratio}
aphase frequency phase vco_divider_behav_phase
.model vco_divider_behav_phase int(gain=1 out_ic={phase0} out_lower_limit=-1e9 out_upper_limit=1e9)

* feedback edge at each whole cycle
bfb fb vss v = v(vdd,vss) / 2 * (1 + tanh({sharpness} * sin(2 * pi * v(phase,vss))))

* varactor load
cvar vctrl vss {cvar}
.ends
