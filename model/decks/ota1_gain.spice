* OTA1 GAIN AGAINST OUTPUT LEVEL
* Own supplies give each block's current.
.include gain_fixture.spice
Vdda vdda 0 {vdd}
Vddb vddb 0 {vdd}
Xota_g inp_g inn_g outp_g outn_g cmfb_g ib_g vdda 0 ota1
Vddc vddc 0 {vdd}
Iib_g vddb ibias_g 10u
Rspare_g spare_g 0 150k
Xbias_g ibias_g ib_g vddb vddb ref_g spare_g vddb 0 bias
Xfixture_g inp_g inn_g outp_g outn_g cmfb_g ref_g vddc vset gain_fixture
Vset vset 0 0

.control
* rows judge 0.25 V a side
set gain_judged_v = 0.5
.endc
.include gain_sweep.spice
