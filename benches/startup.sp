robsig whole modulator, power-up from every node at 0 V with zero input
.include $ROOT/spice/dwa_delays.spice
.include $ROOT/spice/dwa.spice
.include $ROOT/spice/quantizer.spice
.include $ROOT/spice/int1.spice
.include $ROOT/spice/int2.spice
.include $ROOT/spice/robsig.spice

* The KLU solver and a 5 ns step ceiling halve the CPU time of the whole run.
.option klu

* 40 cycles hold the row's bound of 32 and eight cycles more in which the state must hold.
.param period=156.25n cycles=40 ramp=1u release=1.2u

* SUPPLY, REFERENCES, BIAS
* Everything the bench supplies ramps with VDD, so no pin sits above the supply.
Vdd vdd 0 pwl(0 0 {ramp} {vdd})
Vrefp vrefp_src 0 pwl(0 0 {ramp} {vdd/2+0.5})
Rrefp vrefp_src vrefp 25
Crefp vrefp 0 100p
Vrefn vrefn_src 0 pwl(0 0 {ramp} {vdd/2-0.5})
Rrefn vrefn_src vrefn 25
Crefn vrefn 0 100p
Vcm vcm_src 0 pwl(0 0 {ramp} {vdd/2})
Rcm vcm_src vcm 25
Ccm vcm 0 100p
Vcmi vcmi_src 0 pwl(0 0 {ramp} 0.5)
Rcmi vcmi_src vcmi 25
Ccmi vcmi 0 100p
Ibias vdd ibias pwl(0 0 {ramp} 10u)

* ZERO INPUT
Rinp vcm_src vinp 50
Rinn vcm_src vinn 50

* CLOCK AND CONTROL
Vclk clk_src 0 pulse(0 {vdd} 0 0.2n 0.2n {period/2-0.2n} {period})
Rclk clk_src clk 50
.include $ROOT/benches/marks.spice
Vrst rst_src 0 pwl(0 0 {release} 0 {release+0.2n} {vdd})
Rrst rst_src rst_n 50
Ren vdd dwa_en 50

Xdut vdd 0 vinp vinn vrefp vrefn vcm vcmi ibias clk rst_n dwa_en
+ d0 d1 d2 d3 d4 d5 d6 d7 robsig

.save v(xdut.ph2) v(d0) v(d1) v(d2) v(d3) v(d4) v(d5) v(d6) v(d7) v(vdd) v(vcm)
+ v(xdut.v1p) v(xdut.v1n) v(xdut.v2p) v(xdut.v2n)
.tran 5n {cycles*period} uic

.control
set num_threads=1
set wr_vecnames
set wr_singlescale
run
rusage time
let ph2 = v(xdut.ph2)
let v1p = v(xdut.v1p)
let v1n = v(xdut.v1n)
let v2p = v(xdut.v2p)
let v2n = v(xdut.v2n)
wrdata startup.dat ph2 vcm vdd d0 d1 d2 d3 d4 d5 d6 d7 v1p v1n v2p v2n
.endc
.end
