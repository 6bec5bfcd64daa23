* coil, 1.02 nH centre-tapped spiral, pi model
.subckt coil a b ct vss

* series halves
* Each half carries half of the differential series resistance that sets Q = coil_q at 4 GHz.
la a a_r 0.51n
ra a_r ct {2*3.14159265*4e9*0.51e-9/coil_q}
rb ct b_r {2*3.14159265*4e9*0.51e-9/coil_q}
lb b_r b 0.51n

* shunt capacitance to substrate
ca a vss 40f
cb b vss 40f

.ends coil
