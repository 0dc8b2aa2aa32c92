* Whole modulator with its supplies, references, bias, clock, reset and DWA enable, the fixture
* that the dc and agree decks include. Each of those decks drives vinp_src and vinn_src, saves
* its nodes and sets num_threads=1 in its own .control section.
.include $ROOT/spice/dwa_delays.spice
.include $ROOT/spice/dwa.spice
.include $ROOT/spice/quantizer.spice
.include $ROOT/spice/int1.spice
.include $ROOT/spice/int2.spice
.include $ROOT/spice/robsig.spice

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

* CLOCK AND CONTROL
Vclk clk_src 0 pulse(0 {vdd} 0 0.2n 0.2n {period/2-0.2n} {period})
Rclk clk_src clk 50
.include $ROOT/benches/marks.spice
Vrst rst_src 0 pwl(0 0 {2*period} 0 {2*period+0.2n} {vdd})
Rrst rst_src rst_n 50
Ven en_src 0 {vdd}
Ren en_src dwa_en 50

* INPUT, DRIVEN BY THE DECK AT vinp_src AND vinn_src
Rinp vinp_src vinp 50
Rinn vinn_src vinn 50

* MODULATOR
Xdut vdd 0 vinp vinn vrefp vrefn vcm vcmi ibias clk rst_n dwa_en
+ d0 d1 d2 d3 d4 d5 d6 d7 robsig

