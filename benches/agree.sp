robsig whole modulator, -6 dBFS sine for the model agreement
.include $ROOT/benches/modulator.spice

.option klu

* The sine of 50 kHz makes one period in the 128 measured cycles.
.param period=156.25n cycles=146 amplitude_fs=0.5012 frequency=50k

* INPUT
Vinp vinp_src 0 sin({vdd/2} {amplitude_fs*0.5} {frequency})
Vinn vinn_src 0 sin({vdd/2} {-amplitude_fs*0.5} {frequency})

.save v(xdut.ph1) v(xdut.ph2) v(xdut.v1p) v(xdut.v1n) v(xdut.v2p) v(xdut.v2n) v(vinp) v(vinn)
+ v(d0) v(d1) v(d2) v(d3) v(d4) v(d5) v(d6) v(d7) v(vdd)
.tran 5n {cycles*period}

.control
set num_threads=1
set wr_vecnames
set wr_singlescale
run
rusage time
let ph1 = v(xdut.ph1)
let ph2 = v(xdut.ph2)
let v1p = v(xdut.v1p)
let v1n = v(xdut.v1n)
let v2p = v(xdut.v2p)
let v2n = v(xdut.v2n)
let vin = v(vinp) - v(vinn)
wrdata agree.dat ph1 ph2 v1p v1n v2p v2n vin d0 d1 d2 d3 d4 d5 d6 d7 vdd
.endc
.end
