* inverter
.subckt inverter a y vdd vss
xmp y a vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15
xmn y a vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15
.ends inverter

* buffer, with a keeper that is a device of another flavour
.subckt buffer a y vdd vss
xfirst a mid vdd vss inverter
xsecond mid y vdd vss
+ inverter
xmkeep mid y vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 $ weak
.ends buffer

* extracted core, numbered devices
.subckt core pe_ip gp_qn prail enb vdd
X7 prail gp_qn pe_ip vdd sky130_fd_pr__pfet_01v8 ad=1 pd=1 as=1 ps=1 w=67.5 l=0.15
X0 prail enb vdd vdd sky130_fd_pr__pfet_01v8 ad=1 pd=1 as=1 ps=1 w=240 l=0.15
X3 vdd enb prail vdd sky130_fd_pr__nfet_01v8 ad=1 pd=1 as=1 ps=1 w=1 l=0.15
C1 prail vdd 1f
.ends core
