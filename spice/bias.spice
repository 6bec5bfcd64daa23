* bias, resistor-referenced currents, stack gate replicas and tank common mode
.subckt bias en vbn ibias vbgn vbgp vcm vdd vss

* enable inverter
xmen_p enb en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum inverter, drives only switch gates
xmen_n enb en vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.15 as=0.15 pd=1.58 ps=1.58 $ half the pfet: equal edges

* reference divider, vdd/8
xrd_top vdd dref vss sky130_fd_pr__res_high_po_0p35 l=175 $ 200 um in all: 8 uA of divider current
xrd_bot dref dfoot vss sky130_fd_pr__res_high_po_0p35 l=25
xmd_sw dfoot en vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 1 um: about 1 kOhm against the 200 kOhm divider
xcd_foot dfoot vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5 $ 50 fF: the switch's gate kicked the parked foot 0.1 V over vdd at en's rise

* error amplifier, pmos pair
* The tail is a resistor from vdd so the amplifier needs no start-up circuit.
xra_tail vdd tail_r vss sky130_fd_pr__res_high_po_0p35 l=40 $ about 10 uA of tail
xma_tsw atail enb tail_r vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 2 um: a few hundred ohm against the 40 kOhm tail
xma_inp a_l dref atail vdd sky130_fd_pr__pfet_01v8 w=8 l=1 nf=2 ad=1.16 as=1.74 pd=9.16 ps=13.7 $ w=8 l=1: long for offset, wide for the pole at the 0.46 pF output
xma_inn a_out vsrc atail vdd sky130_fd_pr__pfet_01v8 w=8 l=1 nf=2 ad=1.16 as=1.74 pd=9.16 ps=13.7
xma_ldl a_l a_l vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 8 um2 against flicker, which reaches every current through ibias; l=4 overshot vsrc at enable
xma_ldr a_out a_l vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xca_comp a_out vss sky130_fd_pr__cap_mim_m3_1 w=15 l=15 $ 0.46 pF dominant pole
xma_off a_out enb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.15 as=0.15 pd=1.58 ps=1.58 $ minimum: holds the follower gate low while disabled

* reference current, vdd/8 across the poly resistor
* We force only vdd/8 because the ibias diode sits 1.36 V below vdd and the follower needs drain room.
xmr_src ibias a_out vsrc vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5 nf=2 ad=1.45 as=2.9 pd=10.6 ps=21.2 $ lvt l=0.5: 0.2 V of drain room under the ibias diode
xrr vsrc vss vss sky130_fd_pr__res_high_po_0p35 l=10.3 $ 11.3 kOhm: 20 uA at vdd/8 and 1.8 V
xmr_diop ibias ibias vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ the ibias unit device
xmr_ipark ibias en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum: parks ibias at vdd while disabled

* nmos mirror gate
xmv_src vbn ibias vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ copy of the ibias unit device: 20 uA into vbn
xmv_dio vbn vbn vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ the vbn unit device
xmv_park vbn enb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.15 as=0.15 pd=1.58 ps=1.58 $ minimum: parks vbn at vss while disabled

* nmos stack gate bias, lvt replica plus a resistor drop
* The replica runs at 2 uA per um like a stack device near turn-on, and the resistor adds
* about 0.33 V of overdrive that scales with vdd, as the current does.
xmgn_src vbgn ibias vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 10 uA
xrgn vbgn gn_rep vss sky130_fd_pr__res_high_po_0p35 l=29 $ 29 um, about 30 kOhm: 0.33 V at 10 uA
xmgn_rep gn_rep gn_rep vss vss sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15 nf=1 ad=1.45 as=1.45 pd=10.6 ps=10.6 $ 5 um lvt: 2 uA per um at 10 uA, like a stack device near turn-on
xcgn vbgn vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ 1.9 pF against the gate nets' ripple
xmgn_park vbgn enb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.15 as=0.15 pd=1.58 ps=1.58 $ minimum: parks vbgn at vss while disabled

* pmos stack gate bias, pfet replica plus a resistor drop
* The pmos stacks get about 0.55 V of overdrive so that they match the nmos current in less width.
* The sink has a mirror of its own, at eight times the gate area of the vbn pair, because
* its flicker times the 55 kOhm drop sets the jitter. Stacks of two keep the old finger widths,
* since wider or longer fingers moved vbgp by 50 mV or more between corners.
* While disabled, vbgp is tied to vcm and the replica's supply is switched off, so the
* gate nets ride with the tank through both edges of en. Parked at vdd, vcm's step lifted
* them to 2.9 V at fast, and parked at vss, vcm's fall pulled them 0.3 V below it.
xmgp_src gp_mir ibias vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ copy of xmv_src: 20 uA
xmgp_dioa gp_mir gp_mir gp_dio_mid vss sky130_fd_pr__nfet_01v8 w=2 l=1.09 nf=2 ad=0.58 as=0.58 pd=5.16 ps=5.16 $ l=1.09, not 1: keeps vbgp within 10 mV of the former vbn mirror at every corner
xmgp_diob gp_dio_mid gp_mir vss vss sky130_fd_pr__nfet_01v8 w=2 l=1.09 nf=2 ad=0.58 as=0.58 pd=5.16 ps=5.16
xmgp_snka vbgp gp_mir gp_snk_mid vss sky130_fd_pr__nfet_01v8 w=1 l=1 nf=2 ad=0.29 as=0.29 pd=3.16 ps=3.16 $ 0.5 um fingers as the old sink: 10 uA
xmgp_snkb gp_snk_mid gp_mir vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 nf=2 ad=0.29 as=0.29 pd=3.16 ps=3.16
xmgp_mpark gp_mir enb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.15 as=0.15 pd=1.58 ps=1.58 $ minimum: parks the sink mirror while disabled
xcgp_mir gp_mir vss sky130_fd_pr__cap_mim_m3_1 w=8 l=8 $ 130 fF: ibias's fall at enable pulled the parked mirror 70 mV below vss
xrgp gp_rep vbgp vss sky130_fd_pr__res_high_po_0p35 l=54 $ 54 um, about 55 kOhm: 0.55 V at 10 uA
xmgp_rsw gp_top enb vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=9.16 ps=18.3 $ 8 um: 4.5 mV at 10 uA, and no replica current while vbgp is parked
xmgp_rep gp_rep gp_rep gp_top vdd sky130_fd_pr__pfet_01v8 w=5 l=0.15 nf=1 ad=1.45 as=1.45 pd=10.6 ps=10.6 $ 5 um: 2 uA per um at 10 uA, as the nmos replica
xcgp vdd vbgp sky130_fd_pr__cap_mim_m3_1 w=15 l=15 $ 0.5 pF: the gate nets already hold 34 pF on vbgp, and more slows its return after enable
xmgp_park vbgp enb vcm vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 4 um: ties vbgp to vcm while disabled, about 1.5 kOhm to each gate net's 10 kOhm

* tank common mode target, 0.57 of vdd
xrc_top vdd cref vss sky130_fd_pr__res_high_po_0p35 l=18 $ 18 um over 25 um: vcm at 0.57 of vdd
xrc_bot cref cfoot vss sky130_fd_pr__res_high_po_0p35 l=25 $ see xrc_top
xmc_sw cfoot en vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 4 um: a small share of the 44 kOhm divider
xcc_foot cfoot vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5 $ 50 fF: the switch's gate kicked the parked foot 0.18 V over vdd at en's rise

* push-pull follower bias string around the target
* The string's top sits only 0.15 V below vdd, less than the ibias mirror needs, so a
* local wide pfet diode sets the source and leaves it in saturation.
xmc_ref cs_g vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 2 um at l=0.5: twice the vbn unit device, 40 uA
xmc_dio cs_g cs_g vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=1 nf=4 ad=5.8 as=8.7 pd=42.3 ps=63.5 $ w=40 l=1: 0.1 V of drain room at 40 uA
xmc_src cg_n cs_g vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=1 nf=4 ad=5.8 as=8.7 pd=42.3 ps=63.5 $ copy of xmc_dio: 40 uA into the string
xmc_dpark cs_g en vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 nf=1 ad=0.15 as=0.15 pd=1.58 ps=1.58 $ minimum: parks the string source off while disabled
xmc_ndio cg_n cg_n cref vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 nf=2 ad=1.45 as=2.9 pd=10.6 ps=21.2 $ lvt 10 um: the output nfet's replica at 1/12 of its width
xmc_pdio cg_p cg_p cref vdd sky130_fd_pr__pfet_01v8 w=20 l=0.15 nf=4 ad=2.9 as=4.35 pd=21.2 ps=31.8 $ 20 um: the output pfet's replica at 1/12 of its width
xmc_snk cg_p vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 2 um at l=0.5: 40 uA out of the string
xmc_npark cg_n enb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.15 as=0.15 pd=1.58 ps=1.58 $ minimum park switch
xmc_ppark cg_p en vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 nf=1 ad=0.15 as=0.15 pd=1.58 ps=1.58 $ minimum park switch

* vcm output stage
* The tanks follow vcm through the coils, and every net coupled to a tank follows its step.
* vcm therefore ramps at both enable edges, over about 0.5 us as the string's 40 uA charges
* the output gate and over several us as the park drains it, so those nets stay at their bias.
xcn_ramp_0 cg_n vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ seven units, 12.9 pF: 40 uA ramps the output gate at 3 V a us
xcn_ramp_1 cg_n vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcn_ramp_2 cg_n vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcn_ramp_3 cg_n vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcn_ramp_4 cg_n vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcn_ramp_5 cg_n vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcn_ramp_6 cg_n vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xmo_n vdd cg_n vcm vss sky130_fd_pr__nfet_01v8_lvt w=120 l=0.15 nf=24 ad=17.4 as=18.8 pd=127 ps=138 $ 12 x the replica: 0.5 mA idle at tt, 20 mV at 0.4 mA out
xmo_p vss cg_p vcm vdd sky130_fd_pr__pfet_01v8 w=240 l=0.15 nf=48 ad=34.8 as=36.2 pd=254 ps=264 $ 12 x the replica
xco vcm vss sky130_fd_pr__cap_mim_m3_1 w=40 l=40 $ 3.3 pF for the stacks' 2f common-mode pulses
xmo_park vcm enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ l=8: about 15 uA, so vcm falls over several us and the tank-coupled nets follow it

* outputs routed to the other blocks
cw_vbn vbn vss 30f $ wire estimate
cw_ibias ibias vss 30f $ wire estimate
cw_vbgn vbgn vss 20f $ wire estimate
cw_vbgp vbgp vss 20f $ wire estimate
cw_vcm vcm vss 40f $ wire estimate

.ends bias
