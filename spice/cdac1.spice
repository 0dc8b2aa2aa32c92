.subckt cdac1 vinp vinn vrefp vrefn vcmi sump sumn ph1 ph1d ph1db ph2
+ pos_en0 pos_en1 pos_en2 pos_en3 pos_en4 pos_en5 pos_en6 pos_en7
+ pos_enb0 pos_enb1 pos_enb2 pos_enb3 pos_enb4 pos_enb5 pos_enb6 pos_enb7
+ neg_en0 neg_en1 neg_en2 neg_en3 neg_en4 neg_en5 neg_en6 neg_en7
+ neg_enb0 neg_enb1 neg_enb2 neg_enb3 neg_enb4 neg_enb5 neg_enb6 neg_enb7
+ vdd vss

* P SIDE UNITS
* a unit with d = 1 takes vrefp on this side, so it subtracts Vr/8
Xp0 topp vinp vrefp vrefn pos_enb0 neg_en0 ph1d ph1db vdd vss cdac1_unit
Xp1 topp vinp vrefp vrefn pos_enb1 neg_en1 ph1d ph1db vdd vss cdac1_unit
Xp2 topp vinp vrefp vrefn pos_enb2 neg_en2 ph1d ph1db vdd vss cdac1_unit
Xp3 topp vinp vrefp vrefn pos_enb3 neg_en3 ph1d ph1db vdd vss cdac1_unit
Xp4 topp vinp vrefp vrefn pos_enb4 neg_en4 ph1d ph1db vdd vss cdac1_unit
Xp5 topp vinp vrefp vrefn pos_enb5 neg_en5 ph1d ph1db vdd vss cdac1_unit
Xp6 topp vinp vrefp vrefn pos_enb6 neg_en6 ph1d ph1db vdd vss cdac1_unit
Xp7 topp vinp vrefp vrefn pos_enb7 neg_en7 ph1d ph1db vdd vss cdac1_unit

* N SIDE UNITS
Xn0 topn vinn vrefp vrefn neg_enb0 pos_en0 ph1d ph1db vdd vss cdac1_unit
Xn1 topn vinn vrefp vrefn neg_enb1 pos_en1 ph1d ph1db vdd vss cdac1_unit
Xn2 topn vinn vrefp vrefn neg_enb2 pos_en2 ph1d ph1db vdd vss cdac1_unit
Xn3 topn vinn vrefp vrefn neg_enb3 pos_en3 ph1d ph1db vdd vss cdac1_unit
Xn4 topn vinn vrefp vrefn neg_enb4 pos_en4 ph1d ph1db vdd vss cdac1_unit
Xn5 topn vinn vrefp vrefn neg_enb5 pos_en5 ph1d ph1db vdd vss cdac1_unit
Xn6 topn vinn vrefp vrefn neg_enb6 pos_en6 ph1d ph1db vdd vss cdac1_unit
Xn7 topn vinn vrefp vrefn neg_enb7 pos_en7 ph1d ph1db vdd vss cdac1_unit

* TOP PLATE SWITCHES
* top plates open on ph1 before the bottom plates open on ph1d
XMcp topp ph1 vcmi vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 as=2.32 ad=2.32 ps=16.58 pd=16.58 ; 0.8 pF to VCMI, 0.1 ns
XMcn topn ph1 vcmi vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 as=2.32 ad=2.32 ps=16.58 pd=16.58 ; 0.8 pF to VCMI, 0.1 ns
XMsp topp ph2 sump vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 as=2.32 ad=2.32 ps=16.58 pd=16.58 ; about 150 ohm, small beside the OTA time constant
XMsn topn ph2 sumn vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 as=2.32 ad=2.32 ps=16.58 pd=16.58 ; about 150 ohm, small beside the OTA time constant
.ends cdac1

.subckt cdac1_unit top vin vrefp vrefn gp gn ph1d ph1db vdd vss
XC top bot sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92 ; 100 fF, bottom plate on the switched side
XMin bot ph1d vin vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 ; input sampling, 0.3 to 1.5 V with the pfet
XMip bot ph1db vin vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 as=0.58 ad=0.58 ps=4.58 pd=4.58 ; input sampling, upper half of the range
XMrp bot gp vrefp vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 as=0.58 ad=0.58 ps=4.58 pd=4.58 ; vrefp is at least 1.3 V, pfet alone
XMrn bot gn vrefn vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 ; vrefn is at most 0.5 V, nfet alone
.ends cdac1_unit
