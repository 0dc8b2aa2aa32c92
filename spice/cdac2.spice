.subckt cdac2 v1p v1n vcm vrefp vrefn vcmi sump sumn ph1 ph1d ph1db ph2 ph2d ph2db
+ pos_en0 pos_en1 pos_en2 pos_en3 pos_en4 pos_en5 pos_en6 pos_en7
+ pos_enb0 pos_enb1 pos_enb2 pos_enb3 pos_enb4 pos_enb5 pos_enb6 pos_enb7
+ neg_en0 neg_en1 neg_en2 neg_en3 neg_en4 neg_en5 neg_en6 neg_en7
+ neg_enb0 neg_enb1 neg_enb2 neg_enb3 neg_enb4 neg_enb5 neg_enb6 neg_enb7
+ vdd vss

* SAMPLING CAPACITORS
* v1 on ph1d, vcm on ph2d, so the charge moved is Cs2 (v1p - v1n) differentially
XCsp topp bsp sky130_fd_pr__cap_mim_m3_1 w=13.99 l=13.99 ; Cs2 0.4 pF, b2 = 2 with Cf2
XCsn topn bsn sky130_fd_pr__cap_mim_m3_1 w=13.99 l=13.99 ; Cs2 0.4 pF
XMsip bsp ph1d v1p vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 as=1.16 ad=1.16 ps=8.58 pd=8.58 ; v1 within VCM +/- 0.25 V, about 3 kohm at slow
XMsipp bsp ph1db v1p vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 as=2.32 ad=2.32 ps=16.58 pd=16.58 ; mid-rail needs both
XMsin bsn ph1d v1n vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 as=1.16 ad=1.16 ps=8.58 pd=8.58
XMsinp bsn ph1db v1n vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 as=2.32 ad=2.32 ps=16.58 pd=16.58
XMscp bsp ph2d vcm vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 as=1.16 ad=1.16 ps=8.58 pd=8.58 ; to VCM in the integrate phase, 1.3 ns with Cs2 at slow, -40 C
XMscpp bsp ph2db vcm vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 as=2.32 ad=2.32 ps=16.58 pd=16.58
XMscn bsn ph2d vcm vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 as=1.16 ad=1.16 ps=8.58 pd=8.58
XMscnp bsn ph2db vcm vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 as=2.32 ad=2.32 ps=16.58 pd=16.58
Cw_bsp bsp vss 2f ; wire
Cw_bsn bsn vss 2f ; wire

* DAC UNITS
* each unit samples VCM on ph1d and takes a reference on its enable, so c2 = 8 Cd2 / Cf2 = 1
Xp0 topp vcm vrefp vrefn pos_enb0 neg_en0 ph1d ph1db vdd vss cdac2_unit
Xp1 topp vcm vrefp vrefn pos_enb1 neg_en1 ph1d ph1db vdd vss cdac2_unit
Xp2 topp vcm vrefp vrefn pos_enb2 neg_en2 ph1d ph1db vdd vss cdac2_unit
Xp3 topp vcm vrefp vrefn pos_enb3 neg_en3 ph1d ph1db vdd vss cdac2_unit
Xp4 topp vcm vrefp vrefn pos_enb4 neg_en4 ph1d ph1db vdd vss cdac2_unit
Xp5 topp vcm vrefp vrefn pos_enb5 neg_en5 ph1d ph1db vdd vss cdac2_unit
Xp6 topp vcm vrefp vrefn pos_enb6 neg_en6 ph1d ph1db vdd vss cdac2_unit
Xp7 topp vcm vrefp vrefn pos_enb7 neg_en7 ph1d ph1db vdd vss cdac2_unit
Xn0 topn vcm vrefp vrefn neg_enb0 pos_en0 ph1d ph1db vdd vss cdac2_unit
Xn1 topn vcm vrefp vrefn neg_enb1 pos_en1 ph1d ph1db vdd vss cdac2_unit
Xn2 topn vcm vrefp vrefn neg_enb2 pos_en2 ph1d ph1db vdd vss cdac2_unit
Xn3 topn vcm vrefp vrefn neg_enb3 pos_en3 ph1d ph1db vdd vss cdac2_unit
Xn4 topn vcm vrefp vrefn neg_enb4 pos_en4 ph1d ph1db vdd vss cdac2_unit
Xn5 topn vcm vrefp vrefn neg_enb5 pos_en5 ph1d ph1db vdd vss cdac2_unit
Xn6 topn vcm vrefp vrefn neg_enb6 pos_en6 ph1d ph1db vdd vss cdac2_unit
Xn7 topn vcm vrefp vrefn neg_enb7 pos_en7 ph1d ph1db vdd vss cdac2_unit

* TOP PLATE SWITCHES
XMcp topp ph1 vcmi vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58 ; 0.6 pF to VCMI
XMcn topn ph1 vcmi vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58 ; 0.6 pF to VCMI
XMsp topp ph2 sump vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58 ; about 600 ohm, 0.4 ns with 0.6 pF
XMsn topn ph2 sumn vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58 ; about 600 ohm
Cw_topp topp vss 10f ; wire
Cw_topn topn vss 10f ; wire
.ends cdac2

.subckt cdac2_unit top vcm vrefp vrefn gp gn ph1d ph1db vdd vss
XC top bot sky130_fd_pr__cap_mim_m3_1 w=3.39 l=3.39 ; Cd2 25 fF
XMcn bot ph1d vcm vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42 ; VCM reset, smallest lvt
XMcp bot ph1db vcm vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 as=0.24 ad=0.24 ps=2.26 pd=2.26 ; VCM sits mid-rail
XMrp bot gp vrefp vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 as=0.24 ad=0.24 ps=2.26 pd=2.26 ; vrefp at least 1.3 V
XMrn bot gn vrefn vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42 ; vrefn at most 0.5 V
Cw_bot bot vss 2f ; wire
.ends cdac2_unit
