.subckt quantizer inp inn vrefp vrefn clk q0 q1 q2 q3 q4 q5 q6 q7 vdd vss

* LADDER
Xladder vrefp vrefn t0 t1 t2 t3 t4 t5 t6 t7 vdd vss ladder
Cw_t0 t0 vss 5f ; wire to two comparators
Cw_t1 t1 vss 5f ; wire to two comparators
Cw_t2 t2 vss 5f ; wire to two comparators
Cw_t3 t3 vss 5f ; wire to two comparators
Cw_t4 t4 vss 5f ; wire to two comparators
Cw_t5 t5 vss 5f ; wire to two comparators
Cw_t6 t6 vss 5f ; wire to two comparators
Cw_t7 t7 vss 5f ; wire to two comparators

* TAP DECOUPLING
* Each tap feeds two reference gates, whose channel charge moves the tap when the tails
* switch on, so each tap is held by a MIM capacitor that the string recharges in the reset half.
XCt0 t0 vss sky130_fd_pr__cap_mim_m3_1 w=31.47 l=31.47 ; 2 pF
XCt1 t1 vss sky130_fd_pr__cap_mim_m3_1 w=31.47 l=31.47 ; 2 pF
XCt2 t2 vss sky130_fd_pr__cap_mim_m3_1 w=31.47 l=31.47 ; 2 pF
XCt3 t3 vss sky130_fd_pr__cap_mim_m3_1 w=31.47 l=31.47 ; 2 pF
XCt4 t4 vss sky130_fd_pr__cap_mim_m3_1 w=31.47 l=31.47 ; 2 pF
XCt5 t5 vss sky130_fd_pr__cap_mim_m3_1 w=31.47 l=31.47 ; 2 pF
XCt6 t6 vss sky130_fd_pr__cap_mim_m3_1 w=31.47 l=31.47 ; 2 pF
XCt7 t7 vss sky130_fd_pr__cap_mim_m3_1 w=31.47 l=31.47 ; 2 pF

* COMPARATORS
* Comparator m takes refp = t[m] and refn = t[7 - m], so every reference pair sits
* on VCM like the signal pair and its threshold is (2m - 7) x 62.5 mV.
Xcomparator0 inp inn t0 t7 clk q0 qb0 vdd vss comparator
Xcomparator1 inp inn t1 t6 clk q1 qb1 vdd vss comparator
Xcomparator2 inp inn t2 t5 clk q2 qb2 vdd vss comparator
Xcomparator3 inp inn t3 t4 clk q3 qb3 vdd vss comparator
Xcomparator4 inp inn t4 t3 clk q4 qb4 vdd vss comparator
Xcomparator5 inp inn t5 t2 clk q5 qb5 vdd vss comparator
Xcomparator6 inp inn t6 t1 clk q6 qb6 vdd vss comparator
Xcomparator7 inp inn t7 t0 clk q7 qb7 vdd vss comparator
.ends quantizer
