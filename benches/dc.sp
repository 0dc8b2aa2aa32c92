robsig whole modulator, DC input at 0.25 of full scale
.include $ROOT/spice/dwa_delays.spice
.include $ROOT/spice/dwa.spice
.include $ROOT/spice/quantizer.spice
.include $ROOT/spice/int1.spice
.include $ROOT/spice/int2.spice
.include $ROOT/spice/robsig.spice

* The KLU solver and a 5 ns step ceiling halve the CPU time of the whole run.
.option klu

.param period=156.25n cycles=138 input_fs=0.25

* SUPPLY, REFERENCES, BIAS
Vdd vdd 0 {vdd}
Vrefp vrefp_src 0 {vdd/2+0.5}
Rrefp vrefp_src vrefp 25
Crefp vrefp 0 100p
Vrefn vrefn_src 0 {vdd/2-0.5}
Rrefn vrefn_src vrefn 25
Crefn vrefn 0 100p
Vcm vcm_src 0 {vdd/2}
Rcm vcm_src vcm 25
Ccm vcm 0 100p
Vcmi vcmi_src 0 0.5
Rcmi vcmi_src vcmi 25
Ccmi vcmi 0 100p
Ibias vdd ibias 10u
Rbias vdd ibias 1meg

* INPUT
Vinp vinp_src 0 {vdd/2+input_fs*0.5}
Rinp vinp_src vinp 50
Vinn vinn_src 0 {vdd/2-input_fs*0.5}
Rinn vinn_src vinn 50

* CLOCK AND CONTROL
Vclk clk_src 0 pulse(0 {vdd} 0 0.2n 0.2n {period/2-0.2n} {period})
Rclk clk_src clk 50
Vrst rst_src 0 pwl(0 0 {2*period} 0 {2*period+0.2n} {vdd})
Rrst rst_src rst_n 50
Ven en_src 0 {vdd}
Ren en_src dwa_en 50

Xdut vdd 0 vinp vinn vrefp vrefn vcm vcmi ibias clk rst_n dwa_en
+ d0 d1 d2 d3 d4 d5 d6 d7 robsig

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
