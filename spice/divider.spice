* divider: CML, TSPC and static stages, divide by 32

.subckt divider ckp ckn fb vbn rst vdd vss
xcml ckp ckn ck2 ck2b vbn rst vdd vss div2_cml
xtspc ck2 ck4 ck4b rst vdd vss div2_tspc
xdiv8 ck4 fb rst vdd vss div8

* wire estimate
cw_ck2 ck2 vss 5f
cw_ck4 ck4 vss 5f
cw_rst rst vss 10f
.ends
