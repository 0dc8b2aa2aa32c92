.subckt ladder vrefp vrefn t0 t1 t2 t3 t4 t5 t6 t7 vdd vss

* STRING
* Every unit has its head contact on the lower node, so the head resistance is the
* same in every unit and only scales the string.
XR1 vrefn s1 vss sky130_fd_pr__res_high_po w=2.85 l=7.5 ; 1.0 kohm, 31 uA at 1 V, 21 um2 for matching
XR2 s1 s2 vss sky130_fd_pr__res_high_po w=2.85 l=7.5
XR3 s2 s3 vss sky130_fd_pr__res_high_po w=2.85 l=7.5
XR4 s3 s4 vss sky130_fd_pr__res_high_po w=2.85 l=7.5
XR5 s4 s5 vss sky130_fd_pr__res_high_po w=2.85 l=7.5
XR6 s5 s6 vss sky130_fd_pr__res_high_po w=2.85 l=7.5
XR7 s6 s7 vss sky130_fd_pr__res_high_po w=2.85 l=7.5
XR8 s7 s8 vss sky130_fd_pr__res_high_po w=2.85 l=7.5
XR9 s8 t0 vss sky130_fd_pr__res_high_po w=2.85 l=7.5
XR10 t0 s10 vss sky130_fd_pr__res_high_po w=2.85 l=7.5
XR11 s10 t1 vss sky130_fd_pr__res_high_po w=2.85 l=7.5
XR12 t1 s12 vss sky130_fd_pr__res_high_po w=2.85 l=7.5
XR13 s12 t2 vss sky130_fd_pr__res_high_po w=2.85 l=7.5
XR14 t2 s14 vss sky130_fd_pr__res_high_po w=2.85 l=7.5
XR15 s14 t3 vss sky130_fd_pr__res_high_po w=2.85 l=7.5
XR16 t3 s16 vss sky130_fd_pr__res_high_po w=2.85 l=7.5
XR17 s16 t4 vss sky130_fd_pr__res_high_po w=2.85 l=7.5
XR18 t4 s18 vss sky130_fd_pr__res_high_po w=2.85 l=7.5
XR19 s18 t5 vss sky130_fd_pr__res_high_po w=2.85 l=7.5
XR20 t5 s20 vss sky130_fd_pr__res_high_po w=2.85 l=7.5
XR21 s20 t6 vss sky130_fd_pr__res_high_po w=2.85 l=7.5
XR22 t6 s22 vss sky130_fd_pr__res_high_po w=2.85 l=7.5
XR23 s22 t7 vss sky130_fd_pr__res_high_po w=2.85 l=7.5
XR24 t7 s24 vss sky130_fd_pr__res_high_po w=2.85 l=7.5
XR25 s24 s25 vss sky130_fd_pr__res_high_po w=2.85 l=7.5
XR26 s25 s26 vss sky130_fd_pr__res_high_po w=2.85 l=7.5
XR27 s26 s27 vss sky130_fd_pr__res_high_po w=2.85 l=7.5
XR28 s27 s28 vss sky130_fd_pr__res_high_po w=2.85 l=7.5
XR29 s28 s29 vss sky130_fd_pr__res_high_po w=2.85 l=7.5
XR30 s29 s30 vss sky130_fd_pr__res_high_po w=2.85 l=7.5
XR31 s30 s31 vss sky130_fd_pr__res_high_po w=2.85 l=7.5
XR32 s31 vrefp vss sky130_fd_pr__res_high_po w=2.85 l=7.5

* WIRE
Cw_s1 s1 vss 2f ; wire
Cw_s2 s2 vss 2f ; wire
Cw_s3 s3 vss 2f ; wire
Cw_s4 s4 vss 2f ; wire
Cw_s5 s5 vss 2f ; wire
Cw_s6 s6 vss 2f ; wire
Cw_s7 s7 vss 2f ; wire
Cw_s8 s8 vss 2f ; wire
Cw_s10 s10 vss 2f ; wire
Cw_s12 s12 vss 2f ; wire
Cw_s14 s14 vss 2f ; wire
Cw_s16 s16 vss 2f ; wire
Cw_s18 s18 vss 2f ; wire
Cw_s20 s20 vss 2f ; wire
Cw_s22 s22 vss 2f ; wire
Cw_s24 s24 vss 2f ; wire
Cw_s25 s25 vss 2f ; wire
Cw_s26 s26 vss 2f ; wire
Cw_s27 s27 vss 2f ; wire
Cw_s28 s28 vss 2f ; wire
Cw_s29 s29 vss 2f ; wire
Cw_s30 s30 vss 2f ; wire
Cw_s31 s31 vss 2f ; wire
.ends ladder
