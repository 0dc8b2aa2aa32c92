.subckt cmfb outp outn vcm cmfb ref ph1 ph1b ph2 ph2b vdd vss

* REPLICA
XMrep ref ref vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 as=1.16 ad=1.16 ps=8.58 pd=8.58 ; one finger of the OTA sinks, 5 uA

* SENSE
XCcp outp cmfb sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85 ; 50 fF
XCcn outn cmfb sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85 ; 50 fF
XCsp topp botp sky130_fd_pr__cap_mim_m3_1 w=4.32 l=4.32 ; 40 fF
XCsn topn botn sky130_fd_pr__cap_mim_m3_1 w=4.32 l=4.32 ; 40 fF

* SWITCHES
XMnvcmp topp ph1 vcm vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 ; minimum
XMpvcmp topp ph1b vcm vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 ; minimum
XMnoutp topp ph2 outp vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 ; minimum
XMpoutp topp ph2b outp vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 ; minimum
XMnrefp botp ph1 ref vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 ; minimum
XMprefp botp ph1b ref vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 ; minimum
XMnfbp botp ph2 cmfb vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 ; minimum
XMpfbp botp ph2b cmfb vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 ; minimum
XMnvcmn topn ph1 vcm vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 ; minimum
XMpvcmn topn ph1b vcm vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 ; minimum
XMnoutn topn ph2 outn vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 ; minimum
XMpoutn topn ph2b outn vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 ; minimum
XMnrefn botn ph1 ref vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 ; minimum
XMprefn botn ph1b ref vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 ; minimum
XMnfbn botn ph2 cmfb vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 ; minimum
XMpfbn botn ph2b cmfb vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 ; minimum

* WIRE
Cw_topp topp vss 2f ; wire
Cw_topn topn vss 2f ; wire
Cw_botp botp vss 2f ; wire
Cw_botn botn vss 2f ; wire
.ends cmfb
