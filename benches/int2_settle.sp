int2 settling, one integrate phase with the largest DAC step, the quantizer as its load
.include $ROOT/spice/int2.spice
.include $ROOT/spice/quantizer.spice

.param period=156.25n cycles=2 hold=200n last={cycles*period+period/2} cmfb2=0.7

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
Xbias ibias ib1 ib2 ibclk ic1 ic2 vdd 0 bias
Rib1 ib1 vdd 100k ; first OTA's bias diode, absent here

* CLOCK
* Two ordinary cycles from the start state below, then a sampling half and an integrate half of
* 200 ns, so the final value is read 140 ns after the 60 ns point.
Vclk clk_src 0 pwl(0 0 0.2n {vdd}
+ {0*period+period/2} {vdd} {0*period+period/2+0.2n} 0 {1*period} 0 {1*period+0.2n} {vdd}
+ {1*period+period/2} {vdd} {1*period+period/2+0.2n} 0 {2*period} 0 {2*period+0.2n} {vdd}
+ {2*period+period/2} {vdd} {2*period+period/2+0.2n} 0 {2*period+period/2+hold} 0
+ {2*period+period/2+hold+0.2n} {vdd})
Rclk clk_src clk 50
Xclkgen clk ibclk ph1 ph1b ph1d ph1db ph2 ph2b ph2d ph2db phr vdd 0 clkgen
Cph1 ph1 0 50f ; first integrator's switch gates
Cph1b ph1b 0 50f
Cph1d ph1d 0 50f
Cph1db ph1db 0 50f
Cph2 ph2 0 50f
Cph2b ph2b 0 50f

* FIRST INTEGRATOR OUTPUT
* v1 rests at zero, so the step is the DAC's alone.
Rv1p vcm_src v1p 50
Rv1n vcm_src v1n 50

* CODE
* Code 4 in the first cycle, code 6 in the second (v2 to -0.5 V), then code 0 (v2 to +0.5 V),
* a 1 V step, the largest that the loop takes with v2 inside +/-0.5 V.
Vsix six 0 pwl(0 0 {(cycles-1)*period+period/2+2n} 0 {(cycles-1)*period+period/2+2.15n} {vdd}
+ {cycles*period+period/2+2n} {vdd} {cycles*period+period/2+2.15n} 0)
Vfour four 0 pwl(0 {vdd} {cycles*period+period/2+2n} {vdd} {cycles*period+period/2+2.15n} 0)
Xdrive0 four ph2d pos_en0 pos_enb0 neg_en0 neg_enb0 vdd 0 dac_driver
Xdrive1 four ph2d pos_en1 pos_enb1 neg_en1 neg_enb1 vdd 0 dac_driver
Xdrive2 four ph2d pos_en2 pos_enb2 neg_en2 neg_enb2 vdd 0 dac_driver
Xdrive3 four ph2d pos_en3 pos_enb3 neg_en3 neg_enb3 vdd 0 dac_driver
Xdrive4 six ph2d pos_en4 pos_enb4 neg_en4 neg_enb4 vdd 0 dac_driver
Xdrive5 six ph2d pos_en5 pos_enb5 neg_en5 neg_enb5 vdd 0 dac_driver
Xdrive6 0 ph2d pos_en6 pos_enb6 neg_en6 neg_enb6 vdd 0 dac_driver
Xdrive7 0 ph2d pos_en7 pos_enb7 neg_en7 neg_enb7 vdd 0 dac_driver

* SECOND INTEGRATOR AND ITS LOAD
Xint2 v1p v1n vcm vrefp vrefn vcmi v2p v2n ib2 ic2 ph1 ph1b ph1d ph1db ph2 ph2b ph2d ph2db
+ pos_en0 pos_en1 pos_en2 pos_en3 pos_en4 pos_en5 pos_en6 pos_en7
+ pos_enb0 pos_enb1 pos_enb2 pos_enb3 pos_enb4 pos_enb5 pos_enb6 pos_enb7
+ neg_en0 neg_en1 neg_en2 neg_en3 neg_en4 neg_en5 neg_en6 neg_en7
+ neg_enb0 neg_enb1 neg_enb2 neg_enb3 neg_enb4 neg_enb5 neg_enb6 neg_enb7
+ vdd 0 int2
Xquant v2p v2n vrefp vrefn vcm ph1 ph1b ph2 ph2b ph2d ph2db ph1d phr
+ q0 q1 q2 q3 q4 q5 q6 q7 vdd 0 quantizer
Cq0 q0 0 10f ; logic pins
Cq1 q1 0 10f
Cq2 q2 0 10f
Cq3 q3 0 10f
Cq4 q4 0 10f
Cq5 q5 0 10f
Cq6 q6 0 10f
Cq7 q7 0 10f

* TIME STEP MARKS
* Breakpoints every 0.25 ns from 6 to 11 ns after the last clock fall, where ph2 rises at every
* corner. The step starts and the error is timed from that rise, so it must be resolved
* finely, while a 1 ns ceiling is enough elsewhere. With both, the error at slow, 85 C is
* within 3% of a run with a 0.05 ns ceiling (0.0215 against 0.0222 %), in a seventh of its time.
Vmark mark 0 pwl(0 0 {last+6n} 0 {last+6.25n} 1 {last+6.5n} 0 {last+6.75n} 1 {last+7n} 0
+ {last+7.25n} 1 {last+7.5n} 0 {last+7.75n} 1 {last+8n} 0 {last+8.25n} 1 {last+8.5n} 0
+ {last+8.75n} 1 {last+9n} 0 {last+9.25n} 1 {last+9.5n} 0 {last+9.75n} 1 {last+10n} 0
+ {last+10.25n} 1 {last+10.5n} 0 {last+10.75n} 1 {last+11n} 0)
Rmark mark 0 1meg

* START STATE
* The transient starts from an operating point with the integrator at rest: outputs at vcm,
* summing nodes at vcmi and the CMFB node at its bias reference, where the switched CMFB holds
* it once the output common mode sits at vcm. The nodes are let go at the first time point.
.ic v(v2p)={vdd/2} v(v2n)={vdd/2} v(xint2.sump)=0.5 v(xint2.sumn)=0.5 v(xint2.cmfb)={cmfb2}

.save v(ph2) v(v2p) v(v2n) v(vdd) v(ic2)
.tran 1n {last+hold+20n}

.control
set num_threads=1
set wr_vecnames
set wr_singlescale
op
let ref2 = v(ic2)
alterparam cmfb2 = $&ref2
reset
run
wrdata int2_settle.dat ph2 v2p v2n vdd
.endc
.end
