.subckt dac_driver d ph2d pos_en pos_enb neg_en neg_enb vdd vss

* DATA INVERTER
XMdbn d_bar d vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 as=0.145 ad=0.145 ps=1.58 pd=1.58 ; settles before ph2d
XMdbp d_bar d vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 ; settles before ph2d
Cw_d_bar d_bar vss 2f ; wire

* POSITIVE ENABLE
XMpos_n1 pos_enb ph2d pos_stack vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 as=1.16 ad=1.16 ps=8.58 pd=8.58 ; series pair, 35 fF edge at slow
XMpos_n2 pos_stack d vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 as=1.16 ad=1.16 ps=8.58 pd=8.58 ; series pair, 35 fF edge at slow
XMpos_p1 pos_enb ph2d vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 as=1.74 ad=1.74 ps=12.58 pd=12.58 ; 35 fF edge at slow
XMpos_p2 pos_enb d vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 as=1.74 ad=1.74 ps=12.58 pd=12.58 ; 35 fF edge at slow
XMpos_invn pos_en pos_enb vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 as=0.725 ad=0.725 ps=5.58 pd=5.58 ; 35 fF edge at slow
XMpos_invp pos_en pos_enb vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 as=1.74 ad=1.74 ps=12.58 pd=12.58 ; 35 fF edge at slow
Cw_pos_stack pos_stack vss 2f ; wire

* NEGATIVE ENABLE
XMneg_n1 neg_enb ph2d neg_stack vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 as=1.16 ad=1.16 ps=8.58 pd=8.58 ; series pair, 35 fF edge at slow
XMneg_n2 neg_stack d_bar vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 as=1.16 ad=1.16 ps=8.58 pd=8.58 ; series pair, 35 fF edge at slow
XMneg_p1 neg_enb ph2d vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 as=1.74 ad=1.74 ps=12.58 pd=12.58 ; 35 fF edge at slow
XMneg_p2 neg_enb d_bar vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 as=1.74 ad=1.74 ps=12.58 pd=12.58 ; 35 fF edge at slow
XMneg_invn neg_en neg_enb vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 as=0.725 ad=0.725 ps=5.58 pd=5.58 ; 35 fF edge at slow
XMneg_invp neg_en neg_enb vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 as=1.74 ad=1.74 ps=12.58 pd=12.58 ; 35 fF edge at slow
Cw_neg_stack neg_stack vss 2f ; wire

.ends dac_driver
