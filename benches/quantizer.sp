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

* START STATE
* The transient starts from an operating point with int2 at rest: outputs at vcm, summing
* nodes at vcmi and the CMFB node at its bias reference, where the switched CMFB holds it once
* the output common mode sits at vcm. The nodes are let go at the first time point. The search
* still takes decisions only once the common mode of v2 has moved by less than 3 mV in a cycle.
.param cmfb2=0.7
.ic v(v2p)={vdd/2} v(v2n)={vdd/2} v(xint2.sump)=0.5 v(xint2.sumn)=0.5 v(xint2.cmfb)={cmfb2}

* TIME STEP MARKS
* Breakpoints every 0.5 ns from 84 to 90 ns into each cycle, where ph2 rises and phr resets
* the comparators at every corner. With a 5 ns step ceiling and fewer marks here, ngspice
* flipped latches in that reset and later decisions came out wrong by up to 110 mV.
* The control block writes the marks out for every cycle of the run, not as a repeating
* PWL, whose wrap can set a breakpoint an ulp ahead (the comparator bench, STEP MARKS).
Vmark mark 0 pwl(0 0 1 0)
Rmark mark 0 1meg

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
save v(vdd) v(ic2) v(ph2) v(v2p) v(v2n) v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7)

* SEARCH SETTINGS
* A 5 ns step ceiling with the marks above gives the thresholds of a 0.5 ns ceiling within
* 0.3 mV where both searches take the same path, in a little over half the time. Every
* decision is read at the ph2 rise, where the DWA buffer takes it in the loop.
let period = 156.25e-9
let max_step = 5e-9
let most_steps = 12
let cycles = 12 + 8 * most_steps
let t_end = cycles * period
op
let ref2 = v(ic2)
alterparam cmfb2 = $&ref2
reset
* TIME STEP MARKS
* pairs of (time, 0) for every cycle, thirteen marks a cycle: entry p is a time where p is
* even
let n_marks = 13
let p = vector(2 * cycles * n_marks)
let i = floor(p / 2)
let odd = p - 2 * i
let cycle_of = floor(i / n_marks)
let marks = (1 - odd) * (cycle_of * period + 84e-9 + (i - n_marks * cycle_of) * 0.5e-9)
alter @vmark[pwl] = marks
let t_stop = 120e-9
stop when time > $&t_stop
tran 0.5n $&t_end 0 $&max_step

* SEARCH STATE
* The vectors live in the transient's own plot, which resume keeps.
let period = 156.25e-9
let most_steps = 12
let cycles = 12 + 8 * most_steps
let first = cycles
let nominal = (2 * vector(8) - 7) * 0.0625
let window = 0.125
* A comparator's search ends once its bracket is this narrow. 2 mV brackets give the model its
* thresholds within 1 mV, far finer than the spectrum needs. The agree bench sets 0.25 mV in
* this line, as it applies the thresholds to single decisions of the loop, and a threshold
* 1 mV off flips every decision whose v2 lands within 1 mV of it.
let resolution = 0.002
let lo = nominal - window
let hi = nominal + window
let order = vector(8)
let order[0] = 0
let order[1] = 7
let order[2] = 3
let order[3] = 4
let order[4] = 1
let order[5] = 6
let order[6] = 2
let order[7] = 5
let tries = vector(8) * 0
let decision = vector(8)
let held = vector(cycles)
let drive = vector(cycles) * 0
let gain = 2
let drift = 0
let fits = 0
let sum_x = 0
let sum_y = 0
let sum_xx = 0
let sum_xy = 0
let bubbles = 0
let common = vector(cycles)
let planned = vector(cycles + 2) * 0 - 1
let aim = vector(cycles + 2) * 0
let aim_offset = vector(cycles + 2) * 0
let landing_offset = vector(8) * 0

* SEARCH
* Each cycle stops in its integrate phase. Every comparator whose bracket holds the v2 just
* decided narrows it, and v1 is set so that v2 two cycles on lands in the next comparator's
* bracket. A decision is known two cycles after its landing is set, so two comparators are
* searched at a time, the outer two first. A bracket is probed first at its expected
* threshold, then 1, 3 and 9 steps of "near" from it, and is halved from then on. Until three
* thresholds are found, the expected one is nominal and near is 7 mV: most thresholds lie
* within 7 mV of nominal, so three steps give 3.5 mV, where plain halving of the 250 mV
* window takes six. After that it lies on the straight line fitted to the thresholds found,
* and near is 1.5 times their rms distance from it, within 0.9 and 7 mV: without mismatch a
* threshold on that line takes two steps and one 2 mV off it three, while the comparator
* offsets of a mismatch sample, up to about 15 mV, keep near at 7 mV.
* A comparator is left alone once its bracket is as narrow as the resolution or after 12
* steps. The gain of int2 and its drift per cycle at code 4, which mismatch makes up to about
* 12 mV, are fitted by least squares to every step seen. v2 still lands off its aim by an
* amount that repeats for a comparator, which is reached from the same place each time: about
* 0.07 mV at tt while two comparators take turns, and 0.5 mV once one is searched alone, where
* the fitted drift counts twice, so a 0.5 mV bracket was never entered. Each landing within
* 5 mV of its aim sets that comparator's landing offset, and its aims take it off once its
* bracket is 2 mV or narrower, so that the model bench's 2 mV search runs as it did before.
let cycle = 0
let searching = 1
while searching > 0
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

  * v2 and the decisions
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
  let common[cycle] = (held_p + held_n) / 2

  let t_latch = -1
  meas tran t_latch when v(ph2)=$&half rise=last
  if t_latch < t_held | t_latch > cycle * period + 115e-9
    echo "ERROR: no ph2 rise after the decision in cycle $&cycle"
    quit 1
  end
  let m = 0
  foreach node q0 q1 q2 q3 q4 q5 q6 q7
    let level = -1
    meas tran level find v($node) at=$&t_latch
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

  * brackets
  if first ge cycles & cycle > 1
    if abs(common[cycle] - common[cycle - 1]) < 0.003
      let first = cycle
    end
  end
  let inside = (v2 gt lo) * (v2 lt hi) * (cycle ge first)
  let hi = inside * decision * v2 + (1 - inside * decision) * hi
  let lo = inside * (1 - decision) * v2 + (1 - inside * (1 - decision)) * lo

  * gain and drift of int2
  if cycle > 1
    let x = drive[cycle - 2]
    let y = held[cycle] - held[cycle - 1]
    let fits = fits + 1
    let sum_x = sum_x + x
    let sum_y = sum_y + y
    let sum_xx = sum_xx + x * x
    let sum_xy = sum_xy + x * y
    let spread = fits * sum_xx - sum_x * sum_x
    if fits eq 1
      let drift = max(-0.05, min(0.05, y - gain * x))
    end
    if fits > 1 & spread > 1e-6
      let gain = max(1.5, min(2.5, (fits * sum_xy - sum_x * sum_y) / spread))
      let drift = max(-0.05, min(0.05, (sum_y - gain * sum_x) / fits))
    end
  end

  * landing
  let landed = planned[cycle]
  if landed ge 0
    let missed = v2 - aim[cycle]
    if abs(missed) < 0.005
      let landing_offset[landed] = aim_offset[cycle] + missed
    end
  end

  * first comparator in order that needs a step, other than the one landing next cycle
  let needs = ((hi - lo) gt resolution) * (tries lt most_steps)
  let pending = planned[cycle + 1]
  let which = -1
  let k = 8 * (cycle lt 1)
  while k < 8
    let candidate = order[k]
    if which < 0 & needs[candidate] > 0 & candidate ne pending
      let which = candidate
    end
    let k = k + 1
  end
  if which < 0 & pending ge 0
    if needs[pending] > 0
      let which = pending
    end
  end

  if which < 0 & cycle > 0
    let searching = 0
    if pending ge 0
      let searching = needs[pending]
    end
  end

  if cycle ge cycles - 2
    let searching = 0
  end

  * landing two cycles on
  let command = 0
  let target = 0
  if which ge 0
    let next = cycle + 2
    let found = (hi - lo) le resolution
    let count = mean(found) * 8
    let line_gain = 1
    let line_offset = 0
    let near = 0.007
    if count > 2
      let mean_x = mean(found * nominal) * 8 / count
      let mean_y = mean(found * (lo + hi) / 2) * 8 / count
      let spread_x = mean(found * (nominal - mean_x) * (nominal - mean_x))
      if spread_x > 1e-4
        let line_gain = mean(found * (nominal - mean_x) * ((lo + hi) / 2 - mean_y)) / spread_x
        let line_gain = max(0.9, min(1.1, line_gain))
        let line_offset = max(-0.02, min(0.02, mean_y - line_gain * mean_x))
        let residual = found * ((lo + hi) / 2 - line_gain * nominal - line_offset)
        let near = max(0.0009, min(0.007, 1.5 * sqrt(mean(residual * residual) * 8 / count)))
      end
    end
    let margin = 0.3 * near
    let centre = line_gain * nominal[which] + line_offset
    let target = (lo[which] + hi[which]) / 2
    let inner = 1
    foreach offset 0 -1 1 -3 3 -9 9
      let probe = centre + $offset * near
      if inner > 0 & probe > lo[which] + margin & probe < hi[which] - margin
        let target = probe
        let inner = 0
      end
    end
    let tries[which] = tries[which] + 1
    let predicted = v2 + drift
    if cycle > 0
      let predicted = predicted + gain * drive[cycle - 1]
    end
    let planned[next] = which
    let aim[next] = target
    let aim_offset[next] = ((hi[which] - lo[which]) le 0.002) * landing_offset[which]
    let command = max(-0.6, min(0.6, (target - aim_offset[next] - predicted - drift) / gain))
  end
  let drive[cycle] = command
  let level_p = half + command / 2
  let level_n = half - command / 2
  alter vv1p dc = $&level_p
  alter vv1n dc = $&level_n
  let cycle = cycle + 1
end

* RESULTS
if first ge cycles
  echo "ERROR: the common mode of v2 never settled"
  quit 1
end

* A bracket that kept an edge of its starting window was never crossed from that side.
let open = (hi ge nominal + window - 1e-4) + (lo le nominal - window + 1e-4)
if vecmax(open) > 0
  echo "ERROR: a threshold lies outside its window of +/-125 mV"
  print lo hi
  quit 1
end
let wander = 0
let k = first
while k < cycle
  let wander = max(wander, abs(common[k] - common[cycle - 1]))
  let k = k + 1
end
if wander > 0.01
  echo "ERROR: v2 common mode moved by $&wander V during the search"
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
echo "search_cycles = $&cycle"
rusage time
.endc

.end
