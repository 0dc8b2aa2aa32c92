.subckt ota2 inp inn outp outn cmfb bias vdd vss

* BIAS
XMdiode bias bias vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=1 nf=4 as=4.35 ad=2.9 ps=31.74 pd=21.16 ; 10 uA in, 0.5 uA/um, gm/ID 13
XMnsrc vbnc bias vdd vdd sky130_fd_pr__pfet_01v8 w=2.5 l=1 as=0.725 ad=0.725 ps=5.58 pd=5.58 ; 1.5 uA
XMncrep vbnc vbnc nrep vss sky130_fd_pr__nfet_01v8 w=2 l=1 as=0.58 ad=0.58 ps=4.58 pd=4.58 ; density of Mncasp
XRn nrep vss vss sky130_fd_pr__res_high_po w=0.35 l=147 ; fold nodes near 0.26 V
XRp vdd prep vss sky130_fd_pr__res_high_po w=0.35 l=147 ; Mtopp drop near 0.26 V
XMpcrep vbpc vbpc prep vdd sky130_fd_pr__pfet_01v8_lvt w=7.5 l=1 as=2.175 ad=2.175 ps=15.58 pd=15.58 ; density of Mpcasp
XMpsink vbpc vbnc nsink vss sky130_fd_pr__nfet_01v8 w=2 l=1 as=0.58 ad=0.58 ps=4.58 pd=4.58 ; copy of Mncrep
XRsink nsink vss vss sky130_fd_pr__res_high_po w=0.35 l=147 ; as Rn

* INPUT PAIR
XMtail tail bias vdd vdd sky130_fd_pr__pfet_01v8 w=30 l=1 nf=6 as=5.8 ad=4.35 ps=42.32 pd=31.74 ; 15 uA
XMinp foldn inp tail tail sky130_fd_pr__pfet_01v8_lvt w=56 l=1 nf=4 as=12.18 ad=8.12 ps=85.74 pd=57.16 ; 7.5 uA at 0.14 uA/um, gm/ID 15 in the l = 1 table, long for ro
XMinn foldp inn tail tail sky130_fd_pr__pfet_01v8_lvt w=56 l=1 nf=4 as=12.18 ad=8.12 ps=85.74 pd=57.16 ; 7.5 uA at 0.14 uA/um, gm/ID 15 in the l = 1 table, long for ro

* FOLDING AND CMFB SINKS
XMsinkp foldp cmfb vss vss sky130_fd_pr__nfet_01v8 w=12 l=2 nf=3 as=2.32 ad=2.32 ps=17.16 pd=17.16 ; 15 uA, 1.25 uA/um as the CMFB replica
XMsinkn foldn cmfb vss vss sky130_fd_pr__nfet_01v8 w=12 l=2 nf=3 as=2.32 ad=2.32 ps=17.16 pd=17.16 ; 15 uA, 1.25 uA/um as the CMFB replica
XMncasp outp vbnc foldp vss sky130_fd_pr__nfet_01v8 w=12 l=1 nf=4 as=2.61 ad=1.74 ps=19.74 pd=13.16 ; 7.5 uA, gm/ID 18, vdsat 0.09 V
XMncasn outn vbnc foldn vss sky130_fd_pr__nfet_01v8 w=12 l=1 nf=4 as=2.61 ad=1.74 ps=19.74 pd=13.16 ; 7.5 uA, gm/ID 18, vdsat 0.09 V

* PMOS LOAD
XMtopp topp bias vdd vdd sky130_fd_pr__pfet_01v8 w=15 l=1 nf=3 as=2.9 ad=2.9 ps=21.16 pd=21.16 ; 7.5 uA
XMtopn topn bias vdd vdd sky130_fd_pr__pfet_01v8 w=15 l=1 nf=3 as=2.9 ad=2.9 ps=21.16 pd=21.16 ; 7.5 uA
XMpcasp outp vbpc topp vdd sky130_fd_pr__pfet_01v8_lvt w=45 l=1 nf=6 as=8.7 ad=6.525 ps=62.32 pd=46.74 ; 7.5 uA, gm/ID 15, vdsat 0.09 V
XMpcasn outn vbpc topn vdd sky130_fd_pr__pfet_01v8_lvt w=45 l=1 nf=6 as=8.7 ad=6.525 ps=62.32 pd=46.74 ; 7.5 uA, gm/ID 15, vdsat 0.09 V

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
