robsig whole modulator, DC input at 0.25 of full scale
.include $ROOT/benches/modulator.spice

* The KLU solver and a 5 ns step ceiling halve the CPU time of the whole run.
.option klu

.param period=156.25n cycles=138 input_fs=0.25

* INPUT
Vinp vinp_src 0 {vdd/2+input_fs*0.5}
Vinn vinn_src 0 {vdd/2-input_fs*0.5}

.save v(xdut.ph1) v(xdut.ph2) v(xdut.v2p) v(xdut.v2n) v(d0) v(d1) v(d2) v(d3) v(d4) v(d5) v(d6) v(d7) v(vdd)
+ v(vrefp_src) v(vrefn_src) v(vcm_src) v(vcmi_src) i(vdd) i(vrefp) i(vrefn) i(vcm) i(vcmi)
.tran 5n {cycles*period}

.control
set num_threads=1
set wr_vecnames
set wr_singlescale
run
rusage time
let ph1 = v(xdut.ph1)
let ph2 = v(xdut.ph2)
let v2p = v(xdut.v2p)
let v2n = v(xdut.v2n)
let ptot = -(v(vdd)*i(vdd) + v(vrefp_src)*i(vrefp) + v(vrefn_src)*i(vrefn) + v(vcm_src)*i(vcm) + v(vcmi_src)*i(vcmi))
wrdata dc.dat ph1 ph2 v2p v2n d0 d1 d2 d3 d4 d5 d6 d7 vdd ptot
.endc
.end
