.subckt ota2 inp inn outp outn cmfb bias vdd vss

* BIAS
XMdiode bias bias vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=1 nf=8 as=3.625 ad=2.9 ps=27.9 pd=22.32 ; 10 uA in, 0.5 uA/um, gm/ID 13
XMnsrc vbnc bias vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=1 nf=4 as=2.175 ad=1.45 ps=16.74 pd=11.16 ; 5 uA
XMncrep vbnc vbnc nrep vss sky130_fd_pr__nfet_01v8 w=8 l=1 nf=2 as=2.32 ad=1.16 ps=17.16 pd=8.58 ; density of Mncasp
XRn nrep vss vss sky130_fd_pr__res_high_po w=0.35 l=48 ; fold nodes near 0.27 V
XRp vdd prep vss sky130_fd_pr__res_high_po w=0.35 l=48 ; Mtopp drop near 0.27 V
XMpcrep vbpc vbpc prep vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=1 nf=4 as=8.7 ad=5.8 ps=61.74 pd=41.16 ; density of Mpcasp
XMpsink vbpc vbnc nsink vss sky130_fd_pr__nfet_01v8 w=8 l=1 nf=2 as=2.32 ad=1.16 ps=17.16 pd=8.58 ; copy of Mncrep
XRsink nsink vss vss sky130_fd_pr__res_high_po w=0.35 l=48 ; as Rn

* INPUT PAIR
XMtail tail bias vdd vdd sky130_fd_pr__pfet_01v8 w=120 l=1 nf=48 as=18.12 ad=17.4 ps=139.5 pd=133.9 ; 60 uA
XMinp foldn inp tail tail sky130_fd_pr__pfet_01v8_lvt w=56 l=1 nf=4 as=12.18 ad=8.12 ps=85.74 pd=57.16 ; 30 uA at 0.54 uA/um, smaller than OTA1's, so Cs2 keeps its feedback factor
XMinn foldp inn tail tail sky130_fd_pr__pfet_01v8_lvt w=56 l=1 nf=4 as=12.18 ad=8.12 ps=85.74 pd=57.16 ; 30 uA at 0.54 uA/um

* FOLDING AND CMFB SINKS
XMsinkp foldp cmfb vss vss sky130_fd_pr__nfet_01v8 w=48 l=2 nf=12 as=8.12 ad=6.96 ps=60.06 pd=51.48 ; 60 uA, 1.25 uA/um as the CMFB replica, gm/ID 13
XMsinkn foldn cmfb vss vss sky130_fd_pr__nfet_01v8 w=48 l=2 nf=12 as=8.12 ad=6.96 ps=60.06 pd=51.48 ; 60 uA, 1.25 uA/um as the CMFB replica, gm/ID 13
XMncasp outp vbnc foldp vss sky130_fd_pr__nfet_01v8 w=48 l=1 nf=8 as=8.7 ad=6.96 ps=62.9 pd=50.32 ; 30 uA at 0.63 uA/um, twice OTA1's, to hold gain at +/-0.3 V a side at 1.62 V, 85 C
XMncasn outn vbnc foldn vss sky130_fd_pr__nfet_01v8 w=48 l=1 nf=8 as=8.7 ad=6.96 ps=62.9 pd=50.32 ; 30 uA at 0.63 uA/um

* PMOS LOAD
XMtopp topp bias vdd vdd sky130_fd_pr__pfet_01v8 w=60 l=1 nf=24 as=9.425 ad=8.7 ps=72.54 pd=66.96 ; 30 uA
XMtopn topn bias vdd vdd sky130_fd_pr__pfet_01v8 w=60 l=1 nf=24 as=9.425 ad=8.7 ps=72.54 pd=66.96 ; 30 uA
XMpcasp outp vbpc topp vdd sky130_fd_pr__pfet_01v8_lvt w=240 l=1 nf=24 as=37.7 ad=34.8 ps=267.54 pd=246.96 ; 30 uA at 0.125 uA/um, for headroom at +/-0.3 V a side
XMpcasn outn vbpc topn vdd sky130_fd_pr__pfet_01v8_lvt w=240 l=1 nf=24 as=37.7 ad=34.8 ps=267.54 pd=246.96 ; 30 uA at 0.125 uA/um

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
