ota1_loop: OTA1 alone, differential loop gain in both phases

* The drawn OTA1 with its integrator capacitors, an ideal 12.5 uA bias sink in place of the
* bias block and the CMFB block's capacitors in place of that block, so that the bench holds
* no cell but OTA1. The common mode is held by an ideal servo through a choke. ota1_ac runs
* the same OTA1 with the bias and CMFB blocks and the common-mode loop.

* SUPPLIES AND REFERENCES
Vdd vdd 0 {vdd}
Vcm vcm 0 {vdd/2}
Vcmi vcmi 0 0.5
Vss vss 0 0
Vref ref 0 0.6 ; near the CMFB replica's gate, the servo takes up the rest

* INTEGRATE PHASE
* ph2 high: Cs1 on the summing nodes, the CMFB's 50 fF sense and 40 fF refresh capacitors
* from each output to the CMFB node
Iib_i ib_i 0 12.5u
Xota_i sump_i sumn_i oap_i oan_i cmfb_i ib_i vdd vss ota1
Ccp_i outp_i cmfb_i 90f ; CMFB sense and refresh
Ccn_i outn_i cmfb_i 90f ; CMFB sense and refresh
XCfp_i outp_i sumn_i sky130_fd_pr__cap_mim_m3_1 w=39.85 l=39.85
XCfn_i outn_i sump_i sky130_fd_pr__cap_mim_m3_1 w=39.85 l=39.85
XCsp_i sump_i vcmi sky130_fd_pr__cap_mim_m3_1 w=19.85 l=19.85
XCsn_i sumn_i vcmi sky130_fd_pr__cap_mim_m3_1 w=19.85 l=19.85
Cpp_i sump_i 0 50f
Cpn_i sumn_i 0 50f
Cwp_i outp_i 0 15f
Cwn_i outn_i 0 15f

* SAMPLING PHASE
* ph1 high: the array sits on VCMI, int2 samples the outputs on Cs2, and only the CMFB's
* 50 fF sense capacitors stay on the outputs
Iib_s ib_s 0 12.5u
Xota_s sump_s sumn_s oap_s oan_s cmfb_s ib_s vdd vss ota1
Ccp_s outp_s cmfb_s 50f ; CMFB sense
Ccn_s outn_s cmfb_s 50f ; CMFB sense
XCfp_s outp_s sumn_s sky130_fd_pr__cap_mim_m3_1 w=39.85 l=39.85
XCfn_s outn_s sump_s sky130_fd_pr__cap_mim_m3_1 w=39.85 l=39.85
XCs2p_s outp_s vcmi sky130_fd_pr__cap_mim_m3_1 w=14 l=14
XCs2n_s outn_s vcmi sky130_fd_pr__cap_mim_m3_1 w=14 l=14
Cpp_s sump_s 0 50f
Cpn_s sumn_s 0 50f
Cwp_s outp_s 0 15f
Cwn_s outn_s 0 15f

* LOOP PROBES
* Voltage probes sit between each OTA output and its load, current probes inject on the load side
Vprp_i outp_i oap_i dc 0 ac 0
Vprn_i outn_i oan_i dc 0 ac 0 180
Iprp_i 0 outp_i dc 0 ac 0
Iprn_i 0 outn_i dc 0 ac 0 180
Vprp_s outp_s oap_s dc 0 ac 0
Vprn_s outn_s oan_s dc 0 ac 0 180
Iprp_s 0 outp_s dc 0 ac 0
Iprn_s 0 outn_s dc 0 ac 0 180

* DC PATHS
* The summing nodes hold charge only, so 1e9 H chokes give them the DC point that the
* switching would settle to. The CMFB node takes VREF plus 100 times the output common-mode
* error, so the outputs sit within a few mV of VCM. The chokes vanish from the AC results
* above 1 kHz.
Ehp_i hp_i vcmi outn_i outp_i 0.5
Ehn_i hn_i vcmi outp_i outn_i 0.5
Lhp_i hp_i sump_i 1e9
Lhn_i hn_i sumn_i 1e9
Ecm1_i cm1_i ref outp_i vcm 50
Ecm2_i cm2_i cm1_i outn_i vcm 50
Lcm_i cm2_i cmfb_i 1e9
Ehp_s hp_s vcmi outn_s outp_s 0.5
Ehn_s hn_s vcmi outp_s outn_s 0.5
Lhp_s hp_s sump_s 1e9
Lhn_s hn_s sumn_s 1e9
Ecm1_s cm1_s ref outp_s vcm 50
Ecm2_s cm2_s cm1_s outn_s vcm 50
Lcm_s cm2_s cmfb_s 1e9

.control
set num_threads=1
save outp_i oap_i outp_s oap_s outn_i vprp_i#branch vprp_s#branch vcm

* OPERATING POINT
set previous = "$curplot"
op
strcmp same "$curplot" "$previous"
if $same = 0
  echo "ERROR: operating point failed"
  quit 1
end
let cm_offset_mv = ((v(outp_i)+v(outn_i))/2 - v(vcm))*1000
echo "cm_offset_mv = $&cm_offset_mv"

* DIFFERENTIAL LOOP
* Middlebrook: voltage injection, then current injection, in both phases at once
alter @vprp_i[acmag] = 1
alter @vprn_i[acmag] = 1
alter @vprp_s[acmag] = 1
alter @vprn_s[acmag] = 1
set previous = "$curplot"
ac dec 40 1k 10g
strcmp same "$curplot" "$previous"
if $same = 0
  echo "ERROR: differential voltage injection failed"
  quit 1
end
set dm_voltage = "$curplot"
let tv_i = -v(oap_i)/v(outp_i)
let tv_s = -v(oap_s)/v(outp_s)
alter @vprp_i[acmag] = 0
alter @vprn_i[acmag] = 0
alter @vprp_s[acmag] = 0
alter @vprn_s[acmag] = 0
alter @iprp_i[acmag] = 1
alter @iprn_i[acmag] = 1
alter @iprp_s[acmag] = 1
alter @iprn_s[acmag] = 1
set previous = "$curplot"
ac dec 40 1k 10g
strcmp same "$curplot" "$previous"
if $same = 0
  echo "ERROR: differential current injection failed"
  quit 1
end
let ti_i = i(vprp_i)/(1 - i(vprp_i))
let ti_s = i(vprp_s)/(1 - i(vprp_s))
let dm_i = ({$dm_voltage}.tv_i*ti_i - 1)/({$dm_voltage}.tv_i + ti_i + 2)
let dm_s = ({$dm_voltage}.tv_s*ti_s - 1)/({$dm_voltage}.tv_s + ti_s + 2)

* MARGINS
let dm_i_mag = mag(dm_i)
let dm_s_mag = mag(dm_s)
let dm_i_ph = cph(dm_i)*180/pi
let dm_s_ph = cph(dm_s)*180/pi
let ugf_i = -1
let ugf_s = -1
let phase_i = 1
let phase_s = 1
meas ac ugf_i when dm_i_mag=1 fall=1
meas ac ugf_s when dm_s_mag=1 fall=1
if ugf_i < 0 | ugf_s < 0
  echo "ERROR: a loop has no unity-gain crossing"
  quit 1
end
meas ac phase_i find dm_i_ph at=ugf_i
meas ac phase_s find dm_s_ph at=ugf_s
if phase_i > 0 | phase_s > 0
  echo "ERROR: a loop phase at unity gain was not found"
  quit 1
end
let dc_loop_db = db(dm_i_mag[0])
let pm_int = 180 + phase_i
let pm_samp = 180 + phase_s
let pm = min(pm_int, pm_samp)
let ugf_int_mhz = ugf_i/1e6
let ugf_samp_mhz = ugf_s/1e6
echo "dc_loop_db = $&dc_loop_db"
echo "pm_int_deg = $&pm_int"
echo "pm_samp_deg = $&pm_samp"
echo "pm_deg = $&pm"
echo "ugf_int_mhz = $&ugf_int_mhz"
echo "ugf_samp_mhz = $&ugf_samp_mhz"
.endc
.end
