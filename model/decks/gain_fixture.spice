.subckt gain_fixture inp inn outp outn cmfb ref vddc vset

* REFERENCES
Vcm vcm 0 {vdd/2}
Vcmi vcmi 0 0.5
Vhigh high 0 {vdd}

* CMFB IN THE INTEGRATE PHASE
Xcmfb outp outn vcm cmfb ref ph1 ph1b ph2 ph2b vddc 0 cmfb
Rph1 0 ph1 50
Rph1b high ph1b 50
Rph2 high ph2 50
Rph2b 0 ph2b 50
Cwp outp 0 15f
Cwn outn 0 15f

* SERVO AND TEST SIGNAL
* A stiff DC servo holds the differential output at vset, and 1 F couples the 10 Hz test
* signal in. The CMFB node holds charge only, so a 1e9 H choke gives it its DC point.
Eset_p setp vcmi vset 0 50
Eset_n setn vcmi vset 0 -50
Eservo_p servop setp outn outp 50
Eservo_n servon setn outp outn 50
Lservo_p servop inp 1e9
Lservo_n servon inn 1e9
Vtest_p testp vcmi dc 0 ac 0.5
Vtest_n testn vcmi dc 0 ac 0.5 180
Ctest_p testp inp 1
Ctest_n testn inn 1
Ecm1 cm1 ref outp vcm 0.5
Ecm2 cm2 cm1 outn vcm 0.5
Lcm cm2 cmfb 1e9
.ends gain_fixture
