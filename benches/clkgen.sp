Clock generator phases into estimated switch loads

* SUPPLY AND CLOCK
Vdd vdd 0 {vdd}
Vclk clk_src 0 pulse(0 {vdd} 0 0.2n 0.2n 77.925n 156.25n)
Rclk clk_src clk 50
Cclk clk 0 50f ; pad and wire

* BIAS
Ibias ib 0 10u

XDUT clk ib ph1 ph1b ph1d ph1db ph2 ph2b ph2d ph2db phr vdd 0 clkgen

* SWITCH GATE LOADS
Cph1 ph1 0 0.3p
Cph1b ph1b 0 0.3p
Cph1d ph1d 0 0.3p
Cph1db ph1db 0 0.3p
Cph2 ph2 0 0.3p
Cph2b ph2b 0 0.3p
Cph2d ph2d 0 0.1p
Cph2db ph2db 0 0.1p
Cphr phr 0 0.15p ; eight comparator clock gates

.control
set num_threads=1
save v(vdd) v(ph1) v(ph1d) v(ph2) v(ph2d) v(phr) i(Vdd)
tran 10p 500n
let half = v(vdd)[0] / 2
let low = v(vdd)[0] * 0.1
let high = v(vdd)[0] * 0.9

* THIRD CYCLE, FROM 312.5 NS
let t_ph1_fall = -1
let t_ph1d_fall = -1
let t_ph2_rise = -1
let t_ph2_fall = -1
let t_ph2d_fall = -1
let t_ph1_rise = -1
meas tran t_ph1_fall when v(ph1)=$&half fall=1 td=312n
meas tran t_ph1d_fall when v(ph1d)=$&half fall=1 td=312n
meas tran t_ph2_rise when v(ph2)=$&half rise=1 td=312n
meas tran t_ph2_fall when v(ph2)=$&half fall=1 td=395n
meas tran t_ph2d_fall when v(ph2d)=$&half fall=1 td=395n
meas tran t_ph1_rise when v(ph1)=$&half rise=1 td=400n
let order = t_ph1_fall gt 0 and t_ph1d_fall gt t_ph1_fall and t_ph2_rise gt t_ph1d_fall
let order = order and t_ph2_fall gt t_ph2_rise and t_ph2d_fall gt t_ph2_fall and t_ph1_rise gt t_ph2d_fall
if order = 0
  echo "ERROR: clock phases missing or out of order in the third cycle"
  quit 1
end

* EDGES INTO THE LOADS
let ph1_rise_a = -1
let ph1_rise_b = -1
let ph2_fall_a = -1
let ph2_fall_b = -1
let ph1d_fall_a = -1
let ph1d_fall_b = -1
let ph2d_rise_a = -1
let ph2d_rise_b = -1
meas tran ph1_rise_a when v(ph1)=$&low rise=1 td=400n
meas tran ph1_rise_b when v(ph1)=$&high rise=1 td=400n
meas tran ph2_fall_a when v(ph2)=$&high fall=1 td=395n
meas tran ph2_fall_b when v(ph2)=$&low fall=1 td=395n
meas tran ph1d_fall_a when v(ph1d)=$&high fall=1 td=312n
meas tran ph1d_fall_b when v(ph1d)=$&low fall=1 td=312n
meas tran ph2d_rise_a when v(ph2d)=$&low rise=1 td=312n
meas tran ph2d_rise_b when v(ph2d)=$&high rise=1 td=312n
* COMPARATOR RESET PHASE
* phr must fall before ph1d does, rise after ph2 does, and then stay high until ph1d is high again.
let t_phr_fall = -1
let t_ph1d_rise = -1
meas tran t_phr_fall when v(phr)=$&half fall=1 td=312n
meas tran t_ph1d_rise when v(ph1d)=$&half rise=1 td=400n
if t_phr_fall < 0 | t_ph1d_rise < 0
  echo "ERROR: phr or ph1d edge not found in the third cycle"
  quit 1
end
let t_phr_rise = -1
meas tran t_phr_rise when v(phr)=$&half rise=1 td=$&t_ph2_rise
if t_phr_rise < 0
  echo "ERROR: no phr rise after the ph2 rise"
  quit 1
end
let phr_dip = -1
let t_phr_high = t_phr_rise + 0.1e-9
meas tran phr_dip min v(phr) from=$&t_phr_high to=$&t_ph1d_rise
if phr_dip lt half
  echo "ERROR: phr dips below VDD/2 before the ph1d rise, or was not measured"
  quit 1
end
let phr_lead = (t_ph1d_fall - t_phr_fall) * 1e9
let phr_delay = (t_phr_rise - t_ph2_rise) * 1e9

let edges = vector(4)
let edges[0] = ph1_rise_b - ph1_rise_a
let edges[1] = ph2_fall_b - ph2_fall_a
let edges[2] = ph1d_fall_b - ph1d_fall_a
let edges[3] = ph2d_rise_b - ph2d_rise_a
let starts = ph1_rise_a gt 0 and ph2_fall_a gt 0 and ph1d_fall_a gt 0 and ph2d_rise_a gt 0
if starts = 0 or vecmin(edges) le 0
  echo "ERROR: an edge into the loads was not measured"
  quit 1
end
let edge_worst = vecmax(edges)

let idd = 1
meas tran idd avg i(Vdd) from=312.5n to=468.75n
if idd ge 0
  echo "ERROR: no supply current measured"
  quit 1
end

let gap = (t_ph2_rise - t_ph1d_fall) * 1e9
let ph2_width = (t_ph2_fall - t_ph2_rise) * 1e9
let guard = (t_ph1_rise - t_ph2d_fall) * 1e9
let ph1d_delay = (t_ph1d_fall - t_ph1_fall) * 1e9
let edge_max = edge_worst * 1e9
let current = -idd * 1e6
echo "gap_ns = $&gap"
echo "ph2_width_ns = $&ph2_width"
echo "guard_ns = $&guard"
echo "ph1d_delay_ns = $&ph1d_delay"
echo "edge_max_ns = $&edge_max"
echo "idd_ua = $&current"
echo "phr_lead_ns = $&phr_lead"
echo "phr_delay_ns = $&phr_delay"
.endc

.end
