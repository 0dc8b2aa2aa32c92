.subckt dac_driver d ph2d pos_en pos_enb neg_en neg_enb vdd vss

* DATA INVERTER
XMdbn d_bar d vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 as=0.145 ad=0.145 ps=1.58 pd=1.58 ; settles before ph2d
XMdbp d_bar d vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 ; settles before ph2d
Cw_d_bar d_bar vss 2f ; wire

* POSITIVE ENABLE
XMpos_n1 pos_enb ph2d pos_stack vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58 ; series pair, 35 fF edge
XMpos_n2 pos_stack d vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58 ; series pair, 35 fF edge
XMpos_p1 pos_enb ph2d vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58 ; 35 fF edge
XMpos_p2 pos_enb d vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58 ; 35 fF edge
XMpos_invn pos_en pos_enb vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 as=0.435 ad=0.435 ps=3.58 pd=3.58 ; 35 fF edge
XMpos_invp pos_en pos_enb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 as=1.16 ad=1.16 ps=8.58 pd=8.58 ; 35 fF edge
Cw_pos_stack pos_stack vss 2f ; wire

* NEGATIVE ENABLE
XMneg_n1 neg_enb ph2d neg_stack vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58 ; series pair, 35 fF edge
XMneg_n2 neg_stack d_bar vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58 ; series pair, 35 fF edge
XMneg_p1 neg_enb ph2d vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58 ; 35 fF edge
XMneg_p2 neg_enb d_bar vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58 ; 35 fF edge
XMneg_invn neg_en neg_enb vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 as=0.435 ad=0.435 ps=3.58 pd=3.58 ; 35 fF edge
XMneg_invp neg_en neg_enb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 as=1.16 ad=1.16 ps=8.58 pd=8.58 ; 35 fF edge
Cw_neg_stack neg_stack vss 2f ; wire

.ends dac_driver
