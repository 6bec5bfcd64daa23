* qvco, core with its two tank coils
.subckt qvco ip in qp qn vctrl band0 band1 band2 band3 en vbgn vbgp vcm vdd vss

xcore ip in qp qn vctrl band0 band1 band2 band3 en vbgn vbgp vdd vss qvco_core

* tank coils, centre taps on vcm
xcoil_i ip in vcm vss coil
xcoil_q qp qn vcm vss coil

.ends qvco
