.subckt quantizer inp inn vrefp vrefn vcm ph1 ph1b ph2 ph2b ph2d ph2db ph1d phr
+ q0 q1 q2 q3 q4 q5 q6 q7 vdd vss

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

* COMPARATORS
* Comparator m stores t[m] on its P side and t[7 - m] on its N side, a pair centred on VCM,
* so its threshold is (2m - 7) x 62.5 mV.
Xcomparator0 inp inn t0 t7 vcm ph1 ph1b ph2 ph2b ph2d ph2db ph1d phr q0 qb0 vdd vss comparator
Xcomparator1 inp inn t1 t6 vcm ph1 ph1b ph2 ph2b ph2d ph2db ph1d phr q1 qb1 vdd vss comparator
Xcomparator2 inp inn t2 t5 vcm ph1 ph1b ph2 ph2b ph2d ph2db ph1d phr q2 qb2 vdd vss comparator
Xcomparator3 inp inn t3 t4 vcm ph1 ph1b ph2 ph2b ph2d ph2db ph1d phr q3 qb3 vdd vss comparator
Xcomparator4 inp inn t4 t3 vcm ph1 ph1b ph2 ph2b ph2d ph2db ph1d phr q4 qb4 vdd vss comparator
Xcomparator5 inp inn t5 t2 vcm ph1 ph1b ph2 ph2b ph2d ph2db ph1d phr q5 qb5 vdd vss comparator
Xcomparator6 inp inn t6 t1 vcm ph1 ph1b ph2 ph2b ph2d ph2db ph1d phr q6 qb6 vdd vss comparator
Xcomparator7 inp inn t7 t0 vcm ph1 ph1b ph2 ph2b ph2d ph2db ph1d phr q7 qb7 vdd vss comparator
.ends quantizer
