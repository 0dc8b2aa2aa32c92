.subckt bias ibias ib_ota1 ib_ota2 ib_clk ic_cm1 ic_cm2 vdd vss

* NMOS MIRROR
XMdiode ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=10 l=2 nf=2 as=2.9 ad=1.45 ps=21.16 pd=10.58 ; 10 uA, gm/ID 14
XMib_ota1 ib_ota1 ibias vss vss sky130_fd_pr__nfet_01v8 w=10 l=2 nf=2 as=2.9 ad=1.45 ps=21.16 pd=10.58 ; 10 uA
XMib_ota2 ib_ota2 ibias vss vss sky130_fd_pr__nfet_01v8 w=10 l=2 nf=2 as=2.9 ad=1.45 ps=21.16 pd=10.58 ; 10 uA
XMib_clk ib_clk ibias vss vss sky130_fd_pr__nfet_01v8 w=10 l=2 nf=2 as=2.9 ad=1.45 ps=21.16 pd=10.58 ; 10 uA
XMpfeed pdiode ibias vss vss sky130_fd_pr__nfet_01v8 w=5 l=2 as=1.45 ad=1.45 ps=10.58 pd=10.58 ; 5 uA

* PMOS MIRROR
XMpdiode pdiode pdiode vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=1 nf=2 as=1.45 ad=0.725 ps=11.16 pd=5.58 ; as the OTA bias diodes
XMic_cm1 ic_cm1 pdiode vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=1 nf=2 as=1.45 ad=0.725 ps=11.16 pd=5.58 ; 5 uA into the CMFB replica
XMic_cm2 ic_cm2 pdiode vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=1 nf=2 as=1.45 ad=0.725 ps=11.16 pd=5.58 ; 5 uA into the CMFB replica

Cw_pdiode pdiode vss 2f ; wire
.ends bias
