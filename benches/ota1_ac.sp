ota1_ac: OTA1 loop gain in both phases, common-mode loop, gain against output level

* SUPPLIES AND REFERENCES
Vdd vdd 0 {vdd}
Vcm vcm 0 {vdd/2}
Vcmi vcmi 0 0.5
Vhigh high 0 {vdd}
Vss vss 0 0

* INTEGRATE PHASE
* ph2 high: Cs1 on the summing nodes, CMFB refresh caps across the outputs
Iib_i vdd ibias_i 10u
Xbias_i ibias_i ib_i vdd vdd ref_i spare_i vdd vss bias
Rspare_i spare_i 0 150k
Xota_i sump_i sumn_i oap_i oan_i cmfb_i ib_i vdd vss ota1
Xcmfb_i outp_i outn_i vcm cmfb_i ref_i ph1_i ph1b_i ph2_i ph2b_i vdd vss cmfb
Rph1_i vss ph1_i 50
Rph1b_i high ph1b_i 50
Rph2_i high ph2_i 50
Rph2b_i vss ph2b_i 50
XCfp_i outp_i sumn_i sky130_fd_pr__cap_mim_m3_1 w=39.85 l=39.85
XCfn_i outn_i sump_i sky130_fd_pr__cap_mim_m3_1 w=39.85 l=39.85
XCsp_i sump_i vcmi sky130_fd_pr__cap_mim_m3_1 w=19.85 l=19.85
XCsn_i sumn_i vcmi sky130_fd_pr__cap_mim_m3_1 w=19.85 l=19.85
Cpp_i sump_i 0 50f
Cpn_i sumn_i 0 50f
Cwp_i outp_i 0 15f
Cwn_i outn_i 0 15f

* SAMPLING PHASE
* ph1 high: the array sits on VCMI, int2 samples the outputs on Cs2
Iib_s vdd ibias_s 10u
Xbias_s ibias_s ib_s vdd vdd ref_s spare_s vdd vss bias
Rspare_s spare_s 0 150k
Xota_s sump_s sumn_s oap_s oan_s cmfb_s ib_s vdd vss ota1
Xcmfb_s outp_s outn_s vcm cmfb_s ref_s ph1_s ph1b_s ph2_s ph2b_s vdd vss cmfb
Rph1_s high ph1_s 50
Rph1b_s vss ph1b_s 50
Rph2_s vss ph2_s 50
Rph2b_s high ph2b_s 50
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
* The summing nodes and the CMFB node hold charge only, so 1e9 H chokes give them the DC point
* that the switching would settle to and vanish from the AC results above 1 kHz.
Ehp_i hp_i vcmi outn_i outp_i 0.5
Ehn_i hn_i vcmi outp_i outn_i 0.5
Lhp_i hp_i sump_i 1e9
Lhn_i hn_i sumn_i 1e9
Ecm1_i cm1_i ref_i outp_i vcm 0.5
Ecm2_i cm2_i cm1_i outn_i vcm 0.5
Lcm_i cm2_i cmfb_i 1e9
Ehp_s hp_s vcmi outn_s outp_s 0.5
Ehn_s hn_s vcmi outp_s outn_s 0.5
Lhp_s hp_s sump_s 1e9
Lhn_s hn_s sumn_s 1e9
Ecm1_s cm1_s ref_s outp_s vcm 0.5
Ecm2_s cm2_s cm1_s outn_s vcm 0.5
Lcm_s cm2_s cmfb_s 1e9

.control
set num_threads=1
save outp_i oap_i outp_s oap_s vprp_i#branch vprp_s#branch outp_i outn_i outp_g outn_g inp_g inn_g vcm vdda#branch vddb#branch vddc#branch

* OPERATING POINT
set previous = "$curplot"
op
strcmp same "$curplot" "$previous"
if $same = 0
  echo "ERROR: operating point failed"
  quit 1
end
let i_ota_ua = -vdda#branch*1e6
let i_bias_ua = -vddb#branch*1e6
let i_cmfb_ua = -vddc#branch*1e6
let cm_offset_mv = ((v(outp_i)+v(outn_i))/2 - v(vcm))*1000
echo "i_ota_ua = $&i_ota_ua"
echo "i_bias_ua = $&i_bias_ua"
echo "i_cmfb_ua = $&i_cmfb_ua"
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
set dm_current = "$curplot"
let ti_i = i(vprp_i)/(1 - i(vprp_i))
let ti_s = i(vprp_s)/(1 - i(vprp_s))
let dm_i = ({$dm_voltage}.tv_i*ti_i - 1)/({$dm_voltage}.tv_i + ti_i + 2)
let dm_s = ({$dm_voltage}.tv_s*ti_s - 1)/({$dm_voltage}.tv_s + ti_s + 2)

* COMMON-MODE LOOP
alter @iprp_i[acmag] = 0
alter @iprn_i[acmag] = 0
alter @iprp_s[acmag] = 0
alter @iprn_s[acmag] = 0
alter @vprp_i[acmag] = 1
alter @vprn_i[acmag] = 1
alter @vprn_i[acphase] = 0
alter @vprp_s[acmag] = 1
alter @vprn_s[acmag] = 1
alter @vprn_s[acphase] = 0
set previous = "$curplot"
ac dec 40 1k 10g
strcmp same "$curplot" "$previous"
if $same = 0
  echo "ERROR: common-mode voltage injection failed"
  quit 1
end
set cm_voltage = "$curplot"
let tv_i = -v(oap_i)/v(outp_i)
let tv_s = -v(oap_s)/v(outp_s)
alter @vprp_i[acmag] = 0
alter @vprn_i[acmag] = 0
alter @vprp_s[acmag] = 0
alter @vprn_s[acmag] = 0
alter @iprp_i[acmag] = 1
alter @iprn_i[acmag] = 1
alter @iprn_i[acphase] = 0
alter @iprp_s[acmag] = 1
alter @iprn_s[acmag] = 1
alter @iprn_s[acphase] = 0
set previous = "$curplot"
ac dec 40 1k 10g
strcmp same "$curplot" "$previous"
if $same = 0
  echo "ERROR: common-mode current injection failed"
  quit 1
end
let ti_i = i(vprp_i)/(1 - i(vprp_i))
let ti_s = i(vprp_s)/(1 - i(vprp_s))
let cm_i = ({$cm_voltage}.tv_i*ti_i - 1)/({$cm_voltage}.tv_i + ti_i + 2)
let cm_s = ({$cm_voltage}.tv_s*ti_s - 1)/({$cm_voltage}.tv_s + ti_s + 2)
let dm_i = {$dm_current}.dm_i
let dm_s = {$dm_current}.dm_s

* MARGINS
let dm_i_mag = mag(dm_i)
let dm_s_mag = mag(dm_s)
let cm_i_mag = mag(cm_i)
let cm_s_mag = mag(cm_s)
let dm_i_ph = cph(dm_i)*180/pi
let dm_s_ph = cph(dm_s)*180/pi
let cm_i_ph = cph(cm_i)*180/pi
let cm_s_ph = cph(cm_s)*180/pi
let ugf_i = -1
let ugf_s = -1
let cmugf_i = -1
let cmugf_s = -1
let phase_i = 1
let phase_s = 1
let cmphase_i = 1
let cmphase_s = 1
meas ac ugf_i when dm_i_mag=1 fall=1
meas ac ugf_s when dm_s_mag=1 fall=1
meas ac cmugf_i when cm_i_mag=1 fall=1
meas ac cmugf_s when cm_s_mag=1 fall=1
if ugf_i < 0 | ugf_s < 0 | cmugf_i < 0 | cmugf_s < 0
  echo "ERROR: a loop has no unity-gain crossing"
  quit 1
end
meas ac phase_i find dm_i_ph at=ugf_i
meas ac phase_s find dm_s_ph at=ugf_s
meas ac cmphase_i find cm_i_ph at=cmugf_i
meas ac cmphase_s find cm_s_ph at=cmugf_s
if phase_i > 0 | phase_s > 0 | cmphase_i > 0 | cmphase_s > 0
  echo "ERROR: a loop phase at unity gain was not found"
  quit 1
end
let pm_int = 180 + phase_i
let pm_samp = 180 + phase_s
let cm_pm_int = 180 + cmphase_i
let cm_pm_samp = 180 + cmphase_s
let pm = min(pm_int, pm_samp)
let cm_pm = min(cm_pm_int, cm_pm_samp)
let ugf_int_mhz = ugf_i/1e6
let ugf_samp_mhz = ugf_s/1e6
let cm_ugf_int_mhz = cmugf_i/1e6
let cm_ugf_samp_mhz = cmugf_s/1e6
echo "pm_int_deg = $&pm_int"
echo "pm_samp_deg = $&pm_samp"
echo "cm_pm_int_deg = $&cm_pm_int"
echo "cm_pm_samp_deg = $&cm_pm_samp"
echo "pm_deg = $&pm"
echo "cm_pm_deg = $&cm_pm"
echo "ugf_int_mhz = $&ugf_int_mhz"
echo "ugf_samp_mhz = $&ugf_samp_mhz"
echo "cm_ugf_int_mhz = $&cm_ugf_int_mhz"
echo "cm_ugf_samp_mhz = $&cm_ugf_samp_mhz"
.endc

* GAIN AGAINST OUTPUT LEVEL
* own OTA, bias and CMFB in the integrate phase, with a DC servo on the output
.include $ROOT/model/decks/ota1_gain.spice
.end
