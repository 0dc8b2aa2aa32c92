.subckt clkgen clk ib ph1 ph1b ph1d ph1db ph2 ph2b ph2d ph2db phr vdd vss

* INPUT BUFFER
XMin1n clk_bar clk vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 ; light load on the clock pin
XMin1p clk_bar clk vdd vdd sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 as=0.725 ad=0.725 ps=5.58 pd=5.58 ; balanced edges
XMin2n clk_buf clk_bar vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 ; drives one gate
XMin2p clk_buf clk_bar vdd vdd sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 as=0.725 ad=0.725 ps=5.58 pd=5.58 ; balanced edges
Cw_clk_bar clk_bar vss 10f ; wire
Cw_clk_buf clk_buf vss 10f ; wire

* BIAS
XMbias ib ib vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=4 as=2.32 ad=2.32 ps=16.58 pd=16.58 ; 10 uA diode, long for mirror accuracy
Cw_ib ib vss 2f ; wire

* GAP DELAY AFTER PH1D
* The gap is a ramp on a MIM capacitor charged by the bias current and read by an
* inverter that trips near 1 V. The source feeds the ramp directly and the clear switch
* sinks its current while ph1d is high, because a switch in series would dump the charge
* of the source's drain onto the ramp and halve the gap at the fast corner.
XMgap_src gap_ramp ib vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=4 as=2.32 ad=2.32 ps=16.58 pd=16.58 ; 10 uA
XMgap_clr gap_ramp ph1d vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 ; holds the ramp near 0 V at 10 uA
XCgap gap_ramp vss sky130_fd_pr__cap_mim_m3_1 w=5.37 l=5.37 ; 61 fF, 6 ns ramp to the trip point
XMgap_detn hold_ph2 gap_ramp vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 as=0.145 ad=0.145 ps=1.58 pd=1.58 ; trips near 1 V
XMgap_detp hold_ph2 gap_ramp vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 as=0.435 ad=0.435 ps=3.58 pd=3.58 ; trips near 1 V
Cw_gap_ramp gap_ramp vss 2f ; wire
Cw_hold_ph2 hold_ph2 vss 2f ; wire

* GUARD DELAY AFTER PH2D
XMguard_src guard_ramp ib vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=4 as=2.32 ad=2.32 ps=16.58 pd=16.58 ; 10 uA
XMguard_clr guard_ramp ph2d vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 ; holds the ramp near 0 V at 10 uA
XCguard guard_ramp vss sky130_fd_pr__cap_mim_m3_1 w=2.59 l=2.59 ; 15 fF, 1.5 ns ramp
XMguard_detn hold_ph1 guard_ramp vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 as=0.145 ad=0.145 ps=1.58 pd=1.58 ; trips near 1 V
XMguard_detp hold_ph1 guard_ramp vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 as=0.435 ad=0.435 ps=3.58 pd=3.58 ; trips near 1 V
Cw_guard_ramp guard_ramp vss 2f ; wire
Cw_hold_ph1 hold_ph1 vss 2f ; wire

* PH1 GATE
XMnor1n1 ph1_on clk_bar vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 ; ends the sampling half
XMnor1n2 ph1_on hold_ph1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 ; holds ph1 off
XMnor1p1 ph1_mid clk_bar vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 as=1.16 ad=1.16 ps=8.58 pd=8.58 ; series pull-up
XMnor1p2 ph1_on hold_ph1 ph1_mid vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 as=1.16 ad=1.16 ps=8.58 pd=8.58 ; series pull-up
Cw_ph1_mid ph1_mid vss 2f ; wire
Cw_ph1_on ph1_on vss 10f ; wire

* PH2 GATE
XMnor2n1 ph2_on clk_buf vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 ; ends the integrate half
XMnor2n2 ph2_on hold_ph2 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 ; holds ph2 off
XMnor2p1 ph2_mid clk_buf vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 as=1.16 ad=1.16 ps=8.58 pd=8.58 ; series pull-up
XMnor2p2 ph2_on hold_ph2 ph2_mid vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 as=1.16 ad=1.16 ps=8.58 pd=8.58 ; series pull-up
Cw_ph2_mid ph2_mid vss 2f ; wire
Cw_ph2_on ph2_on vss 10f ; wire

* PH1 DRIVERS
XMph1an ph1_a ph1_on vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58 ; taper
XMph1ap ph1_a ph1_on vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.15 as=1.45 ad=1.45 ps=10.58 pd=10.58 ; taper
XMph1n ph1 ph1_a vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 as=2.32 ad=2.32 ps=16.58 pd=16.58 ; 0.3 pF edge
XMph1p ph1 ph1_a vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=0.15 as=5.8 ad=5.8 ps=40.58 pd=40.58 ; 0.3 pF edge
XMph1bn ph1_c ph1_a vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58 ; taper
XMph1bp ph1_c ph1_a vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.15 as=1.45 ad=1.45 ps=10.58 pd=10.58 ; taper
XMph1b_n ph1b ph1_c vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 as=2.32 ad=2.32 ps=16.58 pd=16.58 ; 0.3 pF edge
XMph1b_p ph1b ph1_c vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=0.15 as=5.8 ad=5.8 ps=40.58 pd=40.58 ; 0.3 pF edge
Cw_ph1_a ph1_a vss 10f ; wire
Cw_ph1_c ph1_c vss 10f ; wire

* PH1D DELAY AND DRIVERS
XMph1d1n ph1d_1 ph1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 as=0.122 ad=0.122 ps=1.42 pd=1.42 ; slow stage
XMph1d1p ph1d_1 ph1 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58 ; slow stage
XMph1d2n ph1d_2 ph1d_1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 as=0.122 ad=0.122 ps=1.42 pd=1.42 ; slow stage
XMph1d2p ph1d_2 ph1d_1 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58 ; slow stage
XMph1d3n ph1d_a ph1d_2 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58 ; taper
XMph1d3p ph1d_a ph1d_2 vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.15 as=1.45 ad=1.45 ps=10.58 pd=10.58 ; taper
XMph1dn ph1d ph1d_a vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 as=2.32 ad=2.32 ps=16.58 pd=16.58 ; 0.3 pF edge
XMph1dp ph1d ph1d_a vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=0.15 as=5.8 ad=5.8 ps=40.58 pd=40.58 ; 0.3 pF edge
XMph1dbn ph1d_c ph1d_a vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58 ; taper
XMph1dbp ph1d_c ph1d_a vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.15 as=1.45 ad=1.45 ps=10.58 pd=10.58 ; taper
XMph1db_n ph1db ph1d_c vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 as=2.32 ad=2.32 ps=16.58 pd=16.58 ; 0.3 pF edge
XMph1db_p ph1db ph1d_c vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=0.15 as=5.8 ad=5.8 ps=40.58 pd=40.58 ; 0.3 pF edge
Cw_ph1d_1 ph1d_1 vss 2f ; wire
Cw_ph1d_2 ph1d_2 vss 2f ; wire
Cw_ph1d_a ph1d_a vss 10f ; wire
Cw_ph1d_c ph1d_c vss 10f ; wire

* PH2 DRIVERS
XMph2an ph2_a ph2_on vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58 ; taper
XMph2ap ph2_a ph2_on vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.15 as=1.45 ad=1.45 ps=10.58 pd=10.58 ; taper
XMph2n ph2 ph2_a vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 as=2.32 ad=2.32 ps=16.58 pd=16.58 ; 0.3 pF edge
XMph2p ph2 ph2_a vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=0.15 as=5.8 ad=5.8 ps=40.58 pd=40.58 ; 0.3 pF edge
XMph2bn ph2_c ph2_a vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58 ; taper
XMph2bp ph2_c ph2_a vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.15 as=1.45 ad=1.45 ps=10.58 pd=10.58 ; taper
XMph2b_n ph2b ph2_c vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 as=2.32 ad=2.32 ps=16.58 pd=16.58 ; 0.3 pF edge
XMph2b_p ph2b ph2_c vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=0.15 as=5.8 ad=5.8 ps=40.58 pd=40.58 ; 0.3 pF edge
Cw_ph2_a ph2_a vss 10f ; wire
Cw_ph2_c ph2_c vss 10f ; wire

* PH2D DELAY AND DRIVERS
XMph2d1n ph2d_1 ph2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 as=0.122 ad=0.122 ps=1.42 pd=1.42 ; slow stage
XMph2d1p ph2d_1 ph2 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58 ; slow stage
XMph2d2n ph2d_2 ph2d_1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 as=0.122 ad=0.122 ps=1.42 pd=1.42 ; slow stage
XMph2d2p ph2d_2 ph2d_1 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58 ; slow stage
XMph2d3n ph2d_a ph2d_2 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58 ; taper
XMph2d3p ph2d_a ph2d_2 vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.15 as=1.45 ad=1.45 ps=10.58 pd=10.58 ; taper
XMph2dn ph2d ph2d_a vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 as=2.32 ad=2.32 ps=16.58 pd=16.58 ; 0.1 pF and eight drivers
XMph2dp ph2d ph2d_a vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=0.15 as=5.8 ad=5.8 ps=40.58 pd=40.58 ; 0.1 pF and eight drivers
XMph2dbn ph2d_c ph2d_a vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 ; taper
XMph2dbp ph2d_c ph2d_a vdd vdd sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 as=0.725 ad=0.725 ps=5.58 pd=5.58 ; taper
XMph2db_n ph2db ph2d_c vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 as=0.87 ad=0.87 ps=6.58 pd=6.58 ; 0.1 pF edge
XMph2db_p ph2db ph2d_c vdd vdd sky130_fd_pr__pfet_01v8 w=7.5 l=0.15 as=2.175 ad=2.175 ps=15.58 pd=15.58 ; 0.1 pF edge
Cw_ph2d_1 ph2d_1 vss 2f ; wire
Cw_ph2d_2 ph2d_2 vss 2f ; wire
Cw_ph2d_a ph2d_a vss 10f ; wire
Cw_ph2d_c ph2d_c vss 10f ; wire

* COMPARATOR RESET PHASE
* phr = ph2 or clk, with the ph2 edge taken after ph2d and three slow stages, so the
* comparators reset about 2 ns after ph2 has closed their SR latches and cleared their gates.
* clk_bar falls before ph2 does, so phr has no low gap around the ph2 fall.
XMphr1n phr_1 ph2d_c vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 as=0.122 ad=0.122 ps=1.42 pd=1.42 ; slow stage
XMphr1p phr_1 ph2d_c vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58 ; slow stage
XMphr2n phr_2 phr_1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 as=0.122 ad=0.122 ps=1.42 pd=1.42 ; slow stage
XMphr2p phr_2 phr_1 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58 ; slow stage
XMphr3n phr_3 phr_2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 as=0.122 ad=0.122 ps=1.42 pd=1.42 ; slow stage
XMphr3p phr_3 phr_2 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58 ; slow stage
XMphr4n1 phr_on phr_3 phr_stack vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58 ; series pair
XMphr4n2 phr_stack clk_bar vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58 ; series pair
XMphr4p1 phr_on phr_3 vdd vdd sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 as=0.725 ad=0.725 ps=5.58 pd=5.58 ; as the taper
XMphr4p2 phr_on clk_bar vdd vdd sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 as=0.725 ad=0.725 ps=5.58 pd=5.58 ; as the taper
XMphr5n phr_a phr_on vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 ; taper
XMphr5p phr_a phr_on vdd vdd sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 as=0.725 ad=0.725 ps=5.58 pd=5.58 ; taper
XMphr6n phr phr_a vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 as=0.87 ad=0.87 ps=6.58 pd=6.58 ; eight evaluate gates, 0.15 pF
XMphr6p phr phr_a vdd vdd sky130_fd_pr__pfet_01v8 w=7.5 l=0.15 as=2.175 ad=2.175 ps=15.58 pd=15.58 ; eight evaluate gates, 0.15 pF
Cw_phr_1 phr_1 vss 2f ; wire
Cw_phr_2 phr_2 vss 2f ; wire
Cw_phr_3 phr_3 vss 2f ; wire
Cw_phr_on phr_on vss 2f ; wire
Cw_phr_stack phr_stack vss 2f ; wire
Cw_phr_a phr_a vss 10f ; wire

.ends clkgen
