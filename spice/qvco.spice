* qvco, core with its two tank coils
.subckt qvco ip in qp qn vctrl band0 band1 band2 band3 en vbgn vbgp vcm vdd vss

xcore ip in qp qn vctrl band0 band1 band2 band3 en vbgn vbgp vdd vss qvco_core

* tank coils, centre taps on vcm
xcoil_i ip in ct_i vss coil
xcoil_q qp qn ct_q vss coil

* centre-tap leads
* The two tanks' common modes ring against each other through the shared vcm node at twice
* the clock frequency, and took the switched-in bank nodes 0.14 V under vss at fast. About
* 10 ohm in each lead damps that mode, and the tanks' common-mode current of about 1 mA
* drops some 10 mV across it.
xrct_i ct_i vcm vss sky130_fd_pr__res_generic_nd w=12 l=1 $ a twelfth of a square of n-diffusion, about 10 ohm
xrct_q ct_q vcm vss sky130_fd_pr__res_generic_nd w=12 l=1
cw_ct_i ct_i vss 10f
cw_ct_q ct_q vss 10f

.ends qvco
