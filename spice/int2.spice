.subckt int2 v1p v1n vcm vrefp vrefn vcmi v2p v2n ib ic ph1 ph1b ph1d ph1db ph2 ph2b ph2d ph2db
+ pos_en0 pos_en1 pos_en2 pos_en3 pos_en4 pos_en5 pos_en6 pos_en7
+ pos_enb0 pos_enb1 pos_enb2 pos_enb3 pos_enb4 pos_enb5 pos_enb6 pos_enb7
+ neg_en0 neg_en1 neg_en2 neg_en3 neg_en4 neg_en5 neg_en6 neg_en7
+ neg_enb0 neg_enb1 neg_enb2 neg_enb3 neg_enb4 neg_enb5 neg_enb6 neg_enb7
+ vdd vss

* ARRAY
Xarray v1p v1n vcm vrefp vrefn vcmi sump sumn ph1 ph1d ph1db ph2 ph2d ph2db
+ pos_en0 pos_en1 pos_en2 pos_en3 pos_en4 pos_en5 pos_en6 pos_en7
+ pos_enb0 pos_enb1 pos_enb2 pos_enb3 pos_enb4 pos_enb5 pos_enb6 pos_enb7
+ neg_en0 neg_en1 neg_en2 neg_en3 neg_en4 neg_en5 neg_en6 neg_en7
+ neg_enb0 neg_enb1 neg_enb2 neg_enb3 neg_enb4 neg_enb5 neg_enb6 neg_enb7
+ vdd vss cdac2

* AMPLIFIER
Xota sumn sump v2p v2n cmfb ib vdd vss ota2
XCfp sump v2p sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85 ; Cf2 0.2 pF, b2 = 2 and c2 = 1
XCfn sumn v2n sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85 ; Cf2 0.2 pF
Xcmfb v2p v2n vcm cmfb ic ph1 ph1b ph2 ph2b vdd vss cmfb

* WIRE
Cw_sump sump vss 10f ; wire
Cw_sumn sumn vss 10f ; wire
Cw_cmfb cmfb vss 2f ; wire
.ends int2
