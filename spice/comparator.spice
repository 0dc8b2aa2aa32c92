.subckt comparator inp inn refp refn clk q qb vdd vss

* EVALUATE CLOCK
XMclkn clkb clk vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58 ; tail and four resets
XMclkp clkb clk vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 as=1.16 ad=1.16 ps=8.58 pd=8.58 ; fast tail turn-on
Cw_clkb clkb vss 10f ; wire

* TAIL
XMtail tail clkb vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 as=1.74 ad=1.74 ps=12.58 pd=12.58 ; about 0.2 V drop at slow
Cw_tail tail vss 2f ; wire

* SIGNAL AND REFERENCE PAIRS
* The signal and reference pairs are crossed on the two drains, so the latch compares
* (inp - inn) against (refp - refn) and both pairs need the same size.
XMinp set_drain inp tail vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.5 as=1.74 ad=1.74 ps=12.58 pd=12.58 ; offset, 3 um2
XMinn reset_drain inn tail vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.5 as=1.74 ad=1.74 ps=12.58 pd=12.58 ; offset, 3 um2
XMrefp reset_drain refp tail vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.5 as=1.74 ad=1.74 ps=12.58 pd=12.58 ; matches signal pair
XMrefn set_drain refn tail vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.5 as=1.74 ad=1.74 ps=12.58 pd=12.58 ; matches signal pair
Cw_set_drain set_drain vss 2f ; wire
Cw_reset_drain reset_drain vss 2f ; wire

* REGENERATIVE LATCH
XMlatchn_set set_bar reset_bar set_drain vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58 ; regeneration gm
XMlatchn_reset reset_bar set_bar reset_drain vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58 ; regeneration gm
XMlatchp_set set_bar reset_bar vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 as=0.58 ad=0.58 ps=4.58 pd=4.58 ; low vth, joins early at 1.62 V
XMlatchp_reset reset_bar set_bar vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 as=0.58 ad=0.58 ps=4.58 pd=4.58 ; low vth, joins early at 1.62 V
Cw_set_bar set_bar vss 2f ; wire
Cw_reset_bar reset_bar vss 2f ; wire

* PRECHARGE
XMpre_set_bar set_bar clkb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 ; full reset in the sampling half
XMpre_reset_bar reset_bar clkb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 ; full reset in the sampling half
XMpre_set_drain set_drain clkb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 ; clears the previous decision
XMpre_reset_drain reset_drain clkb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 ; clears the previous decision

* SKEWED BUFFERS
* The buffers trip low so that the common fall of both latch nodes before regeneration
* never reaches the SR latch as a set and a reset together.
XMbufn_set set set_bar vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 ; trips low
XMbufp_set set set_bar vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 ; light latch load
XMbufn_reset reset reset_bar vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 ; trips low
XMbufp_reset reset reset_bar vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 ; light latch load
Cw_set set vss 2f ; wire
Cw_reset reset vss 2f ; wire

* SR LATCH
* qb = nor(set, q)
XMsr1n1 qb set vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 ; fast set
XMsr1n2 qb q vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 as=0.145 ad=0.145 ps=1.58 pd=1.58 ; hold only
XMsr1p1 qb_mid set vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58 ; series pull-up
XMsr1p2 qb q qb_mid vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58 ; series pull-up
* q = nor(reset, qb)
XMsr2n1 q reset vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 ; fast reset
XMsr2n2 q qb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 as=0.145 ad=0.145 ps=1.58 pd=1.58 ; hold only
XMsr2p1 q_mid reset vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58 ; series pull-up
XMsr2p2 q qb q_mid vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58 ; series pull-up
Cw_qb_mid qb_mid vss 2f ; wire
Cw_q_mid q_mid vss 2f ; wire
Cw_q q vss 5f ; wire to the logic bridge
Cw_qb qb vss 2f ; wire

.ends comparator
