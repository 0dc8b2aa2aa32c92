Quantizer thresholds with the second integrator driving the comparators
.include $ROOT/spice/int2.spice
.include $ROOT/spice/quantizer.spice

.option klu
.param period=156.25n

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
Rbias vdd ibias 1meg
Xbias ibias ib1 ib2 ibclk ic1 ic2 vdd 0 bias
Rib1 ib1 vdd 100k ; first OTA's bias diode, absent here

* CLOCK
Vclk clk_src 0 pulse(0 {vdd} 0 0.2n 0.2n {period/2-0.2n} {period})
Rclk clk_src clk 50
Xclkgen clk ibclk ph1 ph1b ph1d ph1db ph2 ph2b ph2d ph2db phr vdd 0 clkgen
Cph1 ph1 0 50f ; first integrator's switch gates
Cph1b ph1b 0 50f
Cph1d ph1d 0 50f
Cph1db ph1db 0 50f
Cph2 ph2 0 50f
Cph2b ph2b 0 50f

* FIRST INTEGRATOR OUTPUT
* The control block steps v1 in the middle of each integrate phase, so that int2 carries v2
* to the next trial two cycles later.
Vv1p v1p_src 0 dc {vdd/2}
Vv1n v1n_src 0 dc {vdd/2}
Rv1p v1p_src v1p 50
Rv1n v1n_src v1n 50

* CODE 4
Xdrive0 vdd ph2d pos_en0 pos_enb0 neg_en0 neg_enb0 vdd 0 dac_driver
Xdrive1 vdd ph2d pos_en1 pos_enb1 neg_en1 neg_enb1 vdd 0 dac_driver
Xdrive2 vdd ph2d pos_en2 pos_enb2 neg_en2 neg_enb2 vdd 0 dac_driver
Xdrive3 vdd ph2d pos_en3 pos_enb3 neg_en3 neg_enb3 vdd 0 dac_driver
Xdrive4 0 ph2d pos_en4 pos_enb4 neg_en4 neg_enb4 vdd 0 dac_driver
Xdrive5 0 ph2d pos_en5 pos_enb5 neg_en5 neg_enb5 vdd 0 dac_driver
Xdrive6 0 ph2d pos_en6 pos_enb6 neg_en6 neg_enb6 vdd 0 dac_driver
Xdrive7 0 ph2d pos_en7 pos_enb7 neg_en7 neg_enb7 vdd 0 dac_driver

* SECOND INTEGRATOR AND QUANTIZER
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

.control
set num_threads=1
save v(vdd) v(v2p) v(v2n) v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7)

let period = 156.25e-9
let steps = 7
let settle = 8
let cycles = 8 * steps + settle + 2
let t_end = cycles * period
let t_stop = 120e-9
stop when time > $&t_stop
tran 0.5n $&t_end

* SEARCH STATE
* The vectors live in the transient's own plot, which resume keeps.
let period = 156.25e-9
let settle = 8
let cycles = 8 * steps + settle + 2
let nominal = (2 * vector(8) - 7) * 0.0625
let window = 0.125
let lo = nominal - window
let hi = nominal + window
let order = vector(8)
let order[0] = 0
let order[1] = 2
let order[2] = 4
let order[3] = 6
let order[4] = 7
let order[5] = 5
let order[6] = 3
let order[7] = 1
let decision = vector(8)
let held = vector(cycles)
let drive = vector(cycles) * 0
let gain = 2
let bubbles = 0
let correction = vector(8) * 0
let planned = vector(cycles + 2) * 0 - 1
let wanted = vector(cycles + 2) * 0

* SEARCH
* Each cycle stops in its integrate phase. Every comparator whose bracket holds the v2 just
* decided narrows it, and v1 is set so that v2 two cycles on lands in the middle of the next
* comparator's bracket. The gain of int2 is a running average of the steps seen, and each
* comparator keeps the sum of its landing misses, which repeat from round to round.
let cycle = 0
while cycle < cycles
  if cycle > 0
    let t_stop = cycle * period + 120e-9
    delete all
    stop when time > $&t_stop
    resume
  end
  let last = length(time) - 1
  if time[last] < cycle * period + 119e-9
    echo "ERROR: the transient ended before cycle $&cycle"
    quit 1
  end

  let t_held = cycle * period + period / 2
  let held_p = -10
  let held_n = -10
  meas tran held_p find v(v2p) at=$&t_held
  meas tran held_n find v(v2n) at=$&t_held
  if held_p < -5 | held_n < -5
    echo "ERROR: v2 not read in cycle $&cycle"
    quit 1
  end
  let v2 = held_p - held_n
  let held[cycle] = v2
  let half = v(vdd)[last] / 2
  let t_read = cycle * period + 115e-9
  let m = 0
  foreach node q0 q1 q2 q3 q4 q5 q6 q7
    let level = -1
    meas tran level find v($node) at=$&t_read
    if level < -0.5
      echo "ERROR: no level on $node in cycle $&cycle"
      quit 1
    end
    let decision[m] = level gt half
    let m = m + 1
  end
  let m = 1
  while m < 8
    if decision[m] > decision[m - 1]
      let bubbles = bubbles + 1
    end
    let m = m + 1
  end

  if planned[cycle] ge 0
    let was = planned[cycle]
    let correction[was] = max(-0.05, min(0.05, correction[was] + v2 - wanted[cycle]))
  end

  let inside = (v2 gt lo) * (v2 lt hi) * (cycle ge settle)
  let hi = inside * decision * v2 + (1 - inside * decision) * hi
  let lo = inside * (1 - decision) * v2 + (1 - inside * (1 - decision)) * lo

  if cycle > 2
    let step_drive = drive[cycle - 2]
    if abs(step_drive) > 0.02
      let gain = 0.7 * gain + 0.3 * (held[cycle] - held[cycle - 1]) / step_drive
      let gain = max(1.5, min(2.5, gain))
    end
  end

  let next = cycle + 2
  let which = order[next - 8 * floor(next / 8)]
  let target = (lo[which] + hi[which]) / 2
  let predicted = v2
  if cycle > 0
    let predicted = v2 + gain * drive[cycle - 1]
  end
  let planned[next] = which
  let wanted[next] = target
  let command = max(-0.6, min(0.6, (target - correction[which] - predicted) / gain))
  let drive[cycle] = command
  let level_p = half + command / 2
  let level_n = half - command / 2
  alter vv1p dc = $&level_p
  alter vv1n dc = $&level_n
  let cycle = cycle + 1
end

* RESULTS
* A bracket that kept an edge of its starting window was never crossed from that side.
let open = (hi ge nominal + window - 1e-4) + (lo le nominal - window + 1e-4)
if vecmax(open) > 0
  echo "ERROR: a threshold lies outside its window of +/-125 mV"
  print lo hi
  quit 1
end
let threshold = (lo + hi) / 2 * 1e3
let error = abs(threshold - nominal * 1e3)
let m = 0
foreach name threshold_0_mv threshold_1_mv threshold_2_mv threshold_3_mv threshold_4_mv threshold_5_mv threshold_6_mv threshold_7_mv
  let value = threshold[m]
  echo "$name = $&value"
  let m = m + 1
end
let max_threshold_error_mv = vecmax(error)
let resolution_mv = vecmax(hi - lo) * 1e3
echo "max_threshold_error_mv = $&max_threshold_error_mv"
echo "resolution_mv = $&resolution_mv"
echo "int2_gain = $&gain"
echo "bubbles = $&bubbles"
.endc

.end
