.subckt ota2 inp inn outp outn cmfb bias vdd vss

* BIAS
XMdiode bias bias vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=1 nf=4 as=2.175 ad=1.45 ps=16.74 pd=11.16 ; 10 uA in, 1 uA/um
XMnsrc vbnc bias vdd vdd sky130_fd_pr__pfet_01v8 w=2.5 l=1 as=0.725 ad=0.725 ps=5.58 pd=5.58 ; 2.5 uA
XMncrep vbnc vbnc nrep vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 as=0.145 ad=0.145 ps=1.58 pd=1.58 ; cascode density
XRn nrep vss vss sky130_fd_pr__res_high_po w=0.35 l=129 ; fold node at 0.3 V
XRp vdd prep vss sky130_fd_pr__res_high_po w=0.35 l=129 ; current source drop 0.3 V
XMpcrep vbpc vbpc prep vdd sky130_fd_pr__pfet_01v8_lvt w=2.5 l=0.35 as=0.725 ad=0.725 ps=5.58 pd=5.58 ; cascode density
XMpsink vbpc vbnc nsink vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 as=0.145 ad=0.145 ps=1.58 pd=1.58 ; copy of Mncrep
XRsink nsink vss vss sky130_fd_pr__res_high_po w=0.35 l=129 ; as Rn

* INPUT PAIR
XMtail tail bias vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=1 nf=4 as=2.175 ad=1.45 ps=16.74 pd=11.16 ; 10 uA
XMinp foldn inp tail tail sky130_fd_pr__pfet_01v8_lvt w=20 l=0.5 nf=4 as=4.35 ad=2.9 ps=31.74 pd=21.16 ; gm/ID 15, 5 uA
XMinn foldp inn tail tail sky130_fd_pr__pfet_01v8_lvt w=20 l=0.5 nf=4 as=4.35 ad=2.9 ps=31.74 pd=21.16 ; gm/ID 15, 5 uA

* FOLDING AND CMFB SINKS
XMsinkp foldp cmfb vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 nf=2 as=1.16 ad=0.58 ps=9.16 pd=4.58 ; 10 uA, 2.5 uA/um as the CMFB replica
XMsinkn foldn cmfb vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 nf=2 as=1.16 ad=0.58 ps=9.16 pd=4.58 ; 10 uA, 2.5 uA/um as the CMFB replica
XMncasp outp vbnc foldp vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58 ; 5 uA, gm/ID 12
XMncasn outn vbnc foldn vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58 ; 5 uA, gm/ID 12

* PMOS LOAD
XMtopp topp bias vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=1 nf=2 as=1.45 ad=0.725 ps=11.16 pd=5.58 ; 5 uA
XMtopn topn bias vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=1 nf=2 as=1.45 ad=0.725 ps=11.16 pd=5.58 ; 5 uA
XMpcasp outp vbpc topp vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=0.35 as=1.45 ad=1.45 ps=10.58 pd=10.58 ; 5 uA, gm/ID 12
XMpcasn outn vbpc topn vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=0.35 as=1.45 ad=1.45 ps=10.58 pd=10.58 ; 5 uA, gm/ID 12

* WIRE
Cw_vbnc vbnc vss 2f ; wire
Cw_nrep nrep vss 2f ; wire
Cw_prep prep vss 2f ; wire
Cw_vbpc vbpc vss 2f ; wire
Cw_nsink nsink vss 2f ; wire
Cw_tail tail vss 2f ; wire
Cw_foldp foldp vss 2f ; wire
Cw_foldn foldn vss 2f ; wire
Cw_topp topp vss 2f ; wire
Cw_topn topn vss 2f ; wire
.ends ota2
