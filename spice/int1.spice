.subckt int1 vinp vinn vrefp vrefn vcmi vcm v1p v1n ib ic ph1 ph1b ph1d ph1db ph2 ph2b
+ pos_en0 pos_en1 pos_en2 pos_en3 pos_en4 pos_en5 pos_en6 pos_en7
+ pos_enb0 pos_enb1 pos_enb2 pos_enb3 pos_enb4 pos_enb5 pos_enb6 pos_enb7
+ neg_en0 neg_en1 neg_en2 neg_en3 neg_en4 neg_en5 neg_en6 neg_en7
+ neg_enb0 neg_enb1 neg_enb2 neg_enb3 neg_enb4 neg_enb5 neg_enb6 neg_enb7
+ vdd vss

* ARRAY
Xarray vinp vinn vrefp vrefn vcmi sump sumn ph1 ph1d ph1db ph2
+ pos_en0 pos_en1 pos_en2 pos_en3 pos_en4 pos_en5 pos_en6 pos_en7
+ pos_enb0 pos_enb1 pos_enb2 pos_enb3 pos_enb4 pos_enb5 pos_enb6 pos_enb7
+ neg_en0 neg_en1 neg_en2 neg_en3 neg_en4 neg_en5 neg_en6 neg_en7
+ neg_enb0 neg_enb1 neg_enb2 neg_enb3 neg_enb4 neg_enb5 neg_enb6 neg_enb7
+ vdd vss cdac1

* AMPLIFIER
* the P-side summing node drives the inverting input, so v1 rises with the P input
Xota sumn sump v1p v1n cmfb ib vdd vss ota1
XCfp sump v1p sky130_fd_pr__cap_mim_m3_1 w=39.85 l=39.85 ; Cf1 3.2 pF, a1 = 0.25
XCfn sumn v1n sky130_fd_pr__cap_mim_m3_1 w=39.85 l=39.85 ; Cf1 3.2 pF
Xcmfb v1p v1n vcm cmfb ic ph1 ph1b ph2 ph2b vdd vss cmfb

* WIRE
Cw_sump sump vss 10f ; wire
Cw_sumn sumn vss 10f ; wire
Cw_cmfb cmfb vss 2f ; wire
.ends int1
