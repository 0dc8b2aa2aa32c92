.subckt comparator inp inn refp refn vclear ph1 ph1b ph2 ph2b ph2d ph2db ph1d phr q qb vdd vss

* INPUT SAMPLING
* The plates take the taps and the gates are cleared to vclear while int2 integrates. In the
* sampling phase the gates float and the plates follow v2, so each gate moves by v2 less its
* tap. The plates are released on the ph1 fall, before the latch fires on ph1d, so the kick of
* the decision stays on the gates and never reaches v2 or another comparator. vclear is VCM,
* where the pair sits near its threshold in reset and hardly couples the gates through the
* floating tail.
XCsp gate_p plate_p sky130_fd_pr__cap_mim_m3_1 w=13.99 l=13.99 ; 400 fF, carries v2 less the tap, 0.76 of it reaches the gate
XCsn gate_n plate_n sky130_fd_pr__cap_mim_m3_1 w=13.99 l=13.99 ; 400 fF
XChp gate_p vss sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92 ; 100 fF hold, so the gates stay up when the pair turns on
XChn gate_n vss sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92 ; 100 fF hold
XMsig_p plate_p ph1 inp vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 ; twice the smallest, so that a dummy near half its size can be drawn
XMsig_pp plate_p ph1b inp vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 ; twice the smallest, as the nfet
XMsig_n plate_n ph1 inn vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
XMsig_np plate_n ph1b inn vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
XMdum_p plate_p ph1b plate_p vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.15 as=0.145 ad=0.145 ps=1.58 pd=1.58 ; dummy, takes back the channel charge that the switch leaves on the plate; 0.5 um gave the smallest worst threshold error over the corners
XMdum_pp plate_p ph1 plate_p vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=0.35 as=0.145 ad=0.145 ps=1.58 pd=1.58 ; dummy, as for the nfet
XMdum_n plate_n ph1b plate_n vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.15 as=0.145 ad=0.145 ps=1.58 pd=1.58
XMdum_np plate_n ph1 plate_n vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=0.35 as=0.145 ad=0.145 ps=1.58 pd=1.58
XMtap_p plate_p ph2d refp vss sky130_fd_pr__nfet_01v8_lvt w=1.68 l=0.15 as=0.4872 ad=0.4872 ps=3.94 pd=3.94 ; clears the kick on the plate to 1 uV within ph2 at slow
XMtap_pp plate_p ph2db refp vdd sky130_fd_pr__pfet_01v8_lvt w=3.36 l=0.35 as=0.9744 ad=0.9744 ps=7.3 pd=7.3
XMtap_n plate_n ph2d refn vss sky130_fd_pr__nfet_01v8_lvt w=1.68 l=0.15 as=0.4872 ad=0.4872 ps=3.94 pd=3.94
XMtap_np plate_n ph2db refn vdd sky130_fd_pr__pfet_01v8_lvt w=3.36 l=0.35 as=0.9744 ad=0.9744 ps=7.3 pd=7.3
XMclear_p gate_p ph2 vclear vss sky130_fd_pr__nfet_01v8_lvt w=1.68 l=0.15 as=0.4872 ad=0.4872 ps=3.94 pd=3.94 ; opens before ph2d, so the taps are stored
XMclear_pp gate_p ph2b vclear vdd sky130_fd_pr__pfet_01v8_lvt w=1.68 l=0.35 as=0.4872 ad=0.4872 ps=3.94 pd=3.94 ; with the nfet, clears the last kick to 1 uV within ph2 at slow
XMclear_n gate_n ph2 vclear vss sky130_fd_pr__nfet_01v8_lvt w=1.68 l=0.15 as=0.4872 ad=0.4872 ps=3.94 pd=3.94
XMclear_np gate_n ph2b vclear vdd sky130_fd_pr__pfet_01v8_lvt w=1.68 l=0.35 as=0.4872 ad=0.4872 ps=3.94 pd=3.94

* EVALUATE CLOCK
* evaluate = nor(ph1d, phr), from the ph1d fall until phr rises in the integrate phase. The
* latch is reset while the gates are cleared, because a reset on floating gates would carry
* the last decision into the next. ph1d arrives last, so it drives the pfet at the output.
XMevn1 evaluate ph1d vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 ; reset edge is not timed
XMevn2 evaluate phr vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 ; reset edge is not timed
XMevp1 evaluate_mid phr vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 as=2.32 ad=2.32 ps=16.58 pd=16.58 ; series pair, fast tail turn-on
XMevp2 evaluate ph1d evaluate_mid vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 as=2.32 ad=2.32 ps=16.58 pd=16.58 ; series pair, fast tail turn-on

* TAIL
XMtail tail evaluate vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 as=2.9 ad=2.9 ps=20.58 pd=20.58 ; 1 mV resolved in 1.1 ns at slow

* INPUT PAIR
XMinp set_drain gate_p tail vss sky130_fd_pr__nfet_01v8_lvt w=12 l=0.35 nf=2 as=3.48 ad=1.74 ps=25.16 pd=12.58 ; two 6 um fingers, drain between them; 4.2 um2, 3.8 mV sigma
XMinn reset_drain gate_n tail vss sky130_fd_pr__nfet_01v8_lvt w=12 l=0.35 nf=2 as=3.48 ad=1.74 ps=25.16 pd=12.58 ; 6 um fingers, as the kit's model is weaker in 3 um ones

* REGENERATIVE LATCH
XMlatchn_set set_bar reset_bar set_drain vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58 ; regeneration gm
XMlatchn_reset reset_bar set_bar reset_drain vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58 ; regeneration gm
XMlatchp_set set_bar reset_bar vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 as=0.58 ad=0.58 ps=4.58 pd=4.58 ; low vth, joins early at 1.62 V
XMlatchp_reset reset_bar set_bar vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 as=0.58 ad=0.58 ps=4.58 pd=4.58 ; low vth, joins early at 1.62 V

* PRECHARGE
* The drains are precharged strongly and the latch nodes weakly. A latch node that rose
* first would turn on the opposite latch nfet onto a drain still at 0 V and pull the other
* latch node low.
XMpre_set_bar set_bar evaluate vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 ; slow, rises after the drains
XMpre_reset_bar reset_bar evaluate vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 ; slow, rises after the drains
XMpre_set_drain set_drain evaluate vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58 ; fast, clears the previous decision
XMpre_reset_drain reset_drain evaluate vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58 ; fast, clears the previous decision

* GATED BUFFERS
* set = nor(set_bar, ph2), so the SR latch stops listening when ph2 rises, about 1.5 ns before
* the latch is precharged. A dip of a latch node in the precharge then never reaches it. The
* series pull-ups make the buffers trip below half the supply, so the common fall of both
* latch nodes before regeneration is ignored.
XMbufn_set set set_bar vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 ; trips low
XMbufg_set set ph2 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 as=0.145 ad=0.145 ps=1.58 pd=1.58 ; holds set low in ph2
XMbufp_set set_mid ph2 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58 ; series enable
XMbufq_set set set_bar set_mid vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58 ; series pair, trips near 0.7 V
XMbufn_reset reset reset_bar vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 ; trips low
XMbufg_reset reset ph2 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 as=0.145 ad=0.145 ps=1.58 pd=1.58 ; holds reset low in ph2
XMbufp_reset reset_mid ph2 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58 ; series enable
XMbufq_reset reset reset_bar reset_mid vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58 ; series pair, trips near 0.7 V

* SR LATCH
* qb = nor(set, q)
XMsr1n1 qb set vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58 ; fast set
XMsr1n2 qb q vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 as=0.145 ad=0.145 ps=1.58 pd=1.58 ; hold only
XMsr1p1 qb_mid set vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 as=1.16 ad=1.16 ps=8.58 pd=8.58 ; series pull-up
XMsr1p2 qb q qb_mid vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 as=1.16 ad=1.16 ps=8.58 pd=8.58 ; series pull-up
* q = nor(reset, qb)
XMsr2n1 q reset vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58 ; fast reset
XMsr2n2 q qb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 as=0.145 ad=0.145 ps=1.58 pd=1.58 ; hold only
XMsr2p1 q_mid reset vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 as=1.16 ad=1.16 ps=8.58 pd=8.58 ; series pull-up
XMsr2p2 q qb q_mid vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 as=1.16 ad=1.16 ps=8.58 pd=8.58 ; series pull-up

.ends comparator
