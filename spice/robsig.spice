.subckt robsig vdd vss vinp vinn vrefp vrefn vcm vcmi ibias clk rst_n dwa_en
+ d0 d1 d2 d3 d4 d5 d6 d7

* BIAS AND CLOCKS
Xbias ibias ib1 ib2 ibclk ic1 ic2 vdd vss bias
Xclkgen clk ibclk ph1 ph1b ph1d ph1db ph2 ph2b ph2d ph2db phr vdd vss clkgen

* INTEGRATORS
Xint1 vinp vinn vrefp vrefn vcmi vcm v1p v1n ib1 ic1 ph1 ph1b ph1d ph1db ph2 ph2b
+ pos_en0 pos_en1 pos_en2 pos_en3 pos_en4 pos_en5 pos_en6 pos_en7
+ pos_enb0 pos_enb1 pos_enb2 pos_enb3 pos_enb4 pos_enb5 pos_enb6 pos_enb7
+ neg_en0 neg_en1 neg_en2 neg_en3 neg_en4 neg_en5 neg_en6 neg_en7
+ neg_enb0 neg_enb1 neg_enb2 neg_enb3 neg_enb4 neg_enb5 neg_enb6 neg_enb7
+ vdd vss int1
Xint2 v1p v1n vcm vrefp vrefn vcmi v2p v2n ib2 ic2 ph1 ph1b ph1d ph1db ph2 ph2b ph2d ph2db
+ pos_en0 pos_en1 pos_en2 pos_en3 pos_en4 pos_en5 pos_en6 pos_en7
+ pos_enb0 pos_enb1 pos_enb2 pos_enb3 pos_enb4 pos_enb5 pos_enb6 pos_enb7
+ neg_en0 neg_en1 neg_en2 neg_en3 neg_en4 neg_en5 neg_en6 neg_en7
+ neg_enb0 neg_enb1 neg_enb2 neg_enb3 neg_enb4 neg_enb5 neg_enb6 neg_enb7
+ vdd vss int2

* QUANTIZER AND DWA
Xquant v2p v2n vrefp vrefn vcm ph1 ph1b ph2 ph2b ph2d ph2db ph1d phr
+ q0 q1 q2 q3 q4 q5 q6 q7 vdd vss quantizer
Xdwa q0 q1 q2 q3 q4 q5 q6 q7 ph1d ph2 rst_n dwa_en d0 d1 d2 d3 d4 d5 d6 d7 vdd vss dwa

* DAC DRIVERS
Xdrive0 d0 ph2d pos_en0 pos_enb0 neg_en0 neg_enb0 vdd vss dac_driver
Xdrive1 d1 ph2d pos_en1 pos_enb1 neg_en1 neg_enb1 vdd vss dac_driver
Xdrive2 d2 ph2d pos_en2 pos_enb2 neg_en2 neg_enb2 vdd vss dac_driver
Xdrive3 d3 ph2d pos_en3 pos_enb3 neg_en3 neg_enb3 vdd vss dac_driver
Xdrive4 d4 ph2d pos_en4 pos_enb4 neg_en4 neg_enb4 vdd vss dac_driver
Xdrive5 d5 ph2d pos_en5 pos_enb5 neg_en5 neg_enb5 vdd vss dac_driver
Xdrive6 d6 ph2d pos_en6 pos_enb6 neg_en6 neg_enb6 vdd vss dac_driver
Xdrive7 d7 ph2d pos_en7 pos_enb7 neg_en7 neg_enb7 vdd vss dac_driver

* WIRE
Cw_ph1 ph1 vss 10f ; wire
Cw_ph1b ph1b vss 10f ; wire
Cw_ph1d ph1d vss 10f ; wire
Cw_ph1db ph1db vss 10f ; wire
Cw_ph2 ph2 vss 10f ; wire
Cw_ph2b ph2b vss 10f ; wire
Cw_ph2d ph2d vss 10f ; wire
Cw_ph2db ph2db vss 10f ; wire
Cw_phr phr vss 10f ; wire
Cw_pos_en0 pos_en0 vss 10f ; wire
Cw_pos_enb0 pos_enb0 vss 10f ; wire
Cw_neg_en0 neg_en0 vss 10f ; wire
Cw_neg_enb0 neg_enb0 vss 10f ; wire
Cw_pos_en1 pos_en1 vss 10f ; wire
Cw_pos_enb1 pos_enb1 vss 10f ; wire
Cw_neg_en1 neg_en1 vss 10f ; wire
Cw_neg_enb1 neg_enb1 vss 10f ; wire
Cw_pos_en2 pos_en2 vss 10f ; wire
Cw_pos_enb2 pos_enb2 vss 10f ; wire
Cw_neg_en2 neg_en2 vss 10f ; wire
Cw_neg_enb2 neg_enb2 vss 10f ; wire
Cw_pos_en3 pos_en3 vss 10f ; wire
Cw_pos_enb3 pos_enb3 vss 10f ; wire
Cw_neg_en3 neg_en3 vss 10f ; wire
Cw_neg_enb3 neg_enb3 vss 10f ; wire
Cw_pos_en4 pos_en4 vss 10f ; wire
Cw_pos_enb4 pos_enb4 vss 10f ; wire
Cw_neg_en4 neg_en4 vss 10f ; wire
Cw_neg_enb4 neg_enb4 vss 10f ; wire
Cw_pos_en5 pos_en5 vss 10f ; wire
Cw_pos_enb5 pos_enb5 vss 10f ; wire
Cw_neg_en5 neg_en5 vss 10f ; wire
Cw_neg_enb5 neg_enb5 vss 10f ; wire
Cw_pos_en6 pos_en6 vss 10f ; wire
Cw_pos_enb6 pos_enb6 vss 10f ; wire
Cw_neg_en6 neg_en6 vss 10f ; wire
Cw_neg_enb6 neg_enb6 vss 10f ; wire
Cw_pos_en7 pos_en7 vss 10f ; wire
Cw_pos_enb7 pos_enb7 vss 10f ; wire
Cw_neg_en7 neg_en7 vss 10f ; wire
Cw_neg_enb7 neg_enb7 vss 10f ; wire
Cw_v1p v1p vss 2f ; wire
Cw_v1n v1n vss 2f ; wire
Cw_v2p v2p vss 2f ; wire
Cw_v2n v2n vss 2f ; wire
Cw_ib1 ib1 vss 2f ; wire
Cw_ib2 ib2 vss 2f ; wire
Cw_ibclk ibclk vss 2f ; wire
Cw_ic1 ic1 vss 2f ; wire
Cw_ic2 ic2 vss 2f ; wire
Cw_q0 q0 vss 2f ; wire
Cw_q1 q1 vss 2f ; wire
Cw_q2 q2 vss 2f ; wire
Cw_q3 q3 vss 2f ; wire
Cw_q4 q4 vss 2f ; wire
Cw_q5 q5 vss 2f ; wire
Cw_q6 q6 vss 2f ; wire
Cw_q7 q7 vss 2f ; wire
.ends robsig
