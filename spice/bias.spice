.subckt bias ibias ib_ota1 ib_ota2 ib_clk ic_cm1 ic_cm2 vdd vss

* NMOS MIRROR
* 2.5 um fingers, so OTA1 takes five against the diode's four
XMdiode ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=10 l=2 nf=4 as=2.175 ad=1.45 ps=16.74 pd=11.16 ; 10 uA, gm/ID 14
XMib_ota1 ib_ota1 ibias vss vss sky130_fd_pr__nfet_01v8 w=12.5 l=2 nf=5 as=2.175 ad=2.175 ps=16.74 pd=16.74 ; 12.5 uA, so int1 slews its largest step in time
XMib_ota2 ib_ota2 ibias vss vss sky130_fd_pr__nfet_01v8 w=10 l=2 nf=4 as=2.175 ad=1.45 ps=16.74 pd=11.16 ; 10 uA
XMib_clk ib_clk ibias vss vss sky130_fd_pr__nfet_01v8 w=10 l=2 nf=4 as=2.175 ad=1.45 ps=16.74 pd=11.16 ; 10 uA
XMpfeed pdiode ibias vss vss sky130_fd_pr__nfet_01v8 w=5 l=2 nf=2 as=1.45 ad=0.725 ps=11.16 pd=5.58 ; 5 uA

* PMOS MIRROR
XMpdiode pdiode pdiode vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=1 nf=4 as=2.175 ad=1.45 ps=16.74 pd=11.16 ; 0.5 uA/um as the OTA bias diodes
XMic_cm1 ic_cm1 pdiode vdd vdd sky130_fd_pr__pfet_01v8 w=12.5 l=1 nf=5 as=2.175 ad=2.175 ps=16.74 pd=16.74 ; 6.25 uA, OTA1's current density in the CMFB replica
XMic_cm2 ic_cm2 pdiode vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=1 nf=4 as=2.175 ad=1.45 ps=16.74 pd=11.16 ; 5 uA into the CMFB replica

Cw_pdiode pdiode vss 2f ; wire
.ends bias
