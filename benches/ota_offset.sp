ota_offset: input-referred differential offset of OTA1 and OTA2
* Each OTA has its own bias block and CMFB, as in its AC bench, with the CMFB in the integrate
* phase. The offset is the differential input (inp minus inn) that holds the output at zero.

* SUPPLIES AND REFERENCES
Vdd vdd 0 {vdd}
Vcm vcm 0 {vdd/2}
Vcmi vcmi 0 0.5
Vss vss 0 0

* OTA1
Iib_1 vdd ibias_1 10u
Xbias_1 ibias_1 ib_1 vdd vdd ref_1 spare_1 vdd vss bias
Rspare_1 spare_1 0 150k
Xota_1 inp_1 inn_1 outp_1 outn_1 cmfb_1 ib_1 vdd vss ota1
Xcmfb_1 outp_1 outn_1 vcm cmfb_1 ref_1 vss vdd vdd vss vdd vss cmfb

* OTA2
Iib_2 vdd ibias_2 10u
Xbias_2 ibias_2 vdd ib_2 vdd spare_2 ref_2 vdd vss bias
Rspare_2 spare_2 0 150k
Xota_2 inp_2 inn_2 outp_2 outn_2 cmfb_2 ib_2 vdd vss ota2
Xcmfb_2 outp_2 outn_2 vcm cmfb_2 ref_2 vss vdd vdd vss vdd vss cmfb

* SERVOS
* The differential servo drives the inputs about VCMI until the output difference is zero.
* The CMFB node only holds charge, so it is set where the switched loop settles.
Eservo_p1 inp_1 vcmi outn_1 outp_1 50
Eservo_n1 inn_1 vcmi outp_1 outn_1 50
Ecm1_1 cm1_1 ref_1 outp_1 vcm 0.5
Ecm2_1 cmfb_1 cm1_1 outn_1 vcm 0.5
Eservo_p2 inp_2 vcmi outn_2 outp_2 50
Eservo_n2 inn_2 vcmi outp_2 outn_2 50
Ecm1_2 cm1_2 ref_2 outp_2 vcm 0.5
Ecm2_2 cmfb_2 cm1_2 outn_2 vcm 0.5

.control
set num_threads=1
set previous = "$curplot"
op
strcmp same "$curplot" "$previous"
if $same = 0
  echo "ERROR: operating point failed"
  quit 1
end

* OPERATING CHECKS
let held_1 = abs(v(outp_1) - v(outn_1))
let held_2 = abs(v(outp_2) - v(outn_2))
let cm_1 = abs((v(outp_1) + v(outn_1))/2 - v(vcm))
let cm_2 = abs((v(outp_2) + v(outn_2))/2 - v(vcm))
if held_1 > 1e-3 | held_2 > 1e-3
  echo "ERROR: an output difference was not held at zero"
  quit 1
end
if cm_1 > 0.05 | cm_2 > 0.05
  echo "ERROR: an output common mode is more than 50 mV off VCM"
  quit 1
end

let ota1_offset = (v(inp_1) - v(inn_1))*1000
let ota2_offset = (v(inp_2) - v(inn_2))*1000
echo "ota1_offset_mv = $&ota1_offset"
echo "ota2_offset_mv = $&ota2_offset"
.endc
.end
