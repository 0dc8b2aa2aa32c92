.subckt pair inp inn out vdd vss
XM1 out inp tail vss sky130_fd_pr__nfet_01v8 w=16 l=1 nf=4
XM2 out inn tail vss sky130_fd_pr__nfet_01v8 w=4 l=1
XC1 out vss sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
.ends pair
