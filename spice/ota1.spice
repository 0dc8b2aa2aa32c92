.subckt ota1 inp inn outp outn cmfb bias vdd vss

* BIAS
XMdiode bias bias vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=1 nf=8 as=3.625 ad=2.9 ps=27.9 pd=22.32 ; 12.5 uA in, 0.63 uA/um, gm/ID 12.5
XMnsrc vbnc bias vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=1 nf=4 as=2.175 ad=1.45 ps=16.74 pd=11.16 ; 6.25 uA
XMncrep vbnc vbnc nrep vss sky130_fd_pr__nfet_01v8 w=4 l=1 as=1.16 ad=1.16 ps=8.58 pd=8.58 ; density of Mncasp
XRn nrep vss vss sky130_fd_pr__res_high_po w=0.35 l=40 ; fold nodes near 0.27 V
XRp vdd prep vss sky130_fd_pr__res_high_po w=0.35 l=40 ; Mtopp drop near 0.27 V
XMpcrep vbpc vbpc prep vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=1 nf=2 as=5.8 ad=2.9 ps=41.16 pd=20.58 ; density of Mpcasp
XMpsink vbpc vbnc nsink vss sky130_fd_pr__nfet_01v8 w=4 l=1 as=1.16 ad=1.16 ps=8.58 pd=8.58 ; copy of Mncrep
XRsink nsink vss vss sky130_fd_pr__res_high_po w=0.35 l=40 ; as Rn

* INPUT PAIR
XMtail tail bias vdd vdd sky130_fd_pr__pfet_01v8 w=120 l=1 nf=48 as=18.12 ad=17.4 ps=139.5 pd=133.9 ; 75 uA
XMinp foldn inp tail tail sky130_fd_pr__pfet_01v8_lvt w=80 l=1 nf=8 as=14.5 ad=11.6 ps=102.9 pd=82.32 ; 37.5 uA at 0.47 uA/um, gm/ID 11.6 in the l = 1 table, long for ro
XMinn foldp inn tail tail sky130_fd_pr__pfet_01v8_lvt w=80 l=1 nf=8 as=14.5 ad=11.6 ps=102.9 pd=82.32 ; 37.5 uA at 0.47 uA/um, gm/ID 11.6 in the l = 1 table, long for ro

* FOLDING AND CMFB SINKS
XMsinkp foldp cmfb vss vss sky130_fd_pr__nfet_01v8 w=48 l=2 nf=12 as=8.12 ad=6.96 ps=60.06 pd=51.48 ; 75 uA, 1.56 uA/um as the CMFB replica, gm/ID 12.4
XMsinkn foldn cmfb vss vss sky130_fd_pr__nfet_01v8 w=48 l=2 nf=12 as=8.12 ad=6.96 ps=60.06 pd=51.48 ; 75 uA, 1.56 uA/um as the CMFB replica, gm/ID 12.4
XMncasp outp vbnc foldp vss sky130_fd_pr__nfet_01v8 w=24 l=1 nf=4 as=5.22 ad=3.48 ps=37.74 pd=25.16 ; 37.5 uA, gm/ID 15
XMncasn outn vbnc foldn vss sky130_fd_pr__nfet_01v8 w=24 l=1 nf=4 as=5.22 ad=3.48 ps=37.74 pd=25.16 ; 37.5 uA, gm/ID 15

* PMOS LOAD
XMtopp topp bias vdd vdd sky130_fd_pr__pfet_01v8 w=60 l=1 nf=24 as=9.425 ad=8.7 ps=72.54 pd=66.96 ; 37.5 uA
XMtopn topn bias vdd vdd sky130_fd_pr__pfet_01v8 w=60 l=1 nf=24 as=9.425 ad=8.7 ps=72.54 pd=66.96 ; 37.5 uA
XMpcasp outp vbpc topp vdd sky130_fd_pr__pfet_01v8_lvt w=120 l=1 nf=12 as=20.3 ad=17.4 ps=144.1 pd=123.5 ; 37.5 uA at 0.31 uA/um, gm/ID 13, l = 1 for gm/gds near 60
XMpcasn outn vbpc topn vdd sky130_fd_pr__pfet_01v8_lvt w=120 l=1 nf=12 as=20.3 ad=17.4 ps=144.1 pd=123.5 ; 37.5 uA at 0.31 uA/um, gm/ID 13, l = 1 for gm/gds near 60
.ends ota1
