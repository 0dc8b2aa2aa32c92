Quantizer thresholds by bisection over clock cycles
.include $ROOT/spice/quantizer.spice

.param period=156.25n

* SUPPLY AND REFERENCES
Vdd vdd 0 {vdd}
Vrefp vrefp_src 0 {vdd/2+0.5}
Rrefp vrefp_src vrefp 25
Crefp vrefp 0 100p
Vrefn vrefn_src 0 {vdd/2-0.5}
Rrefn vrefn_src vrefn 25
Crefn vrefn 0 100p

* CLOCK
* high for the first half of each cycle, comparators evaluate in the second
Vclk clk_src 0 pulse({vdd} 0 {period/2} 0.2n 0.2n {period/2-0.2n} {period})
Rclk clk_src clk 50

* INPUT
* The differential steps are written by the control block. Cycle 0 settles at zero,
* and cycle m + 1 carries the trial input of comparator m.
Vcm cm 0 {vdd/2}
Vinp inp_src cm pwl(0 0 1u 0)
Vinn inn_src cm pwl(0 0 1u 0)
Rinp inp_src inp 50
Rinn inn_src inn 50

Xquantizer inp inn vrefp vrefn clk q0 q1 q2 q3 q4 q5 q6 q7 vdd 0 quantizer

* LOGIC LOADS
Cq0 q0 0 10f
Cq1 q1 0 10f
Cq2 q2 0 10f
Cq3 q3 0 10f
Cq4 q4 0 10f
Cq5 q5 0 10f
Cq6 q6 0 10f
Cq7 q7 0 10f

.control
set num_threads=1
save v(vdd) v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7)

let period = 156.25e-9
let stop = 9 * period
let nominal = (2 * vector(8) - 7) * 0.0625
let lo = nominal * 0 - 0.7
let hi = nominal * 0 + 0.7
let trial = nominal
let decision = vector(8)
let steps = 17
let resolution = 1.4 / 2^steps * 1e3

* BRACKET AND BISECTION
* Every search spans the whole input range of +/-0.7 V, because the kick of the latch
* on the ladder taps can move a threshold far from its nominal value. Pass 0 puts every
* comparator at the bottom and pass 1 at the top, and both must decide the expected way.
let pass = 0
while pass < steps + 2
  if pass = 0
    let trial = lo
  end
  if pass = 1
    let trial = hi
  end
  if pass > 1
    let trial = (lo + hi) / 2
  end

  set pwl_p = "0 0"
  set pwl_n = "0 0"
  let previous = 0
  let m = 0
  while m < 8
    let t_step = (m + 1) * period + 5e-9
    let t_end = t_step + 1e-9
    let half_old = previous / 2
    let half_old_n = -half_old
    let half_new = trial[m] / 2
    let half_new_n = -half_new
    set pwl_p = "$pwl_p $&t_step $&half_old $&t_end $&half_new"
    set pwl_n = "$pwl_n $&t_step $&half_old_n $&t_end $&half_new_n"
    let previous = trial[m]
    let m = m + 1
  end
  alter @vinp[pwl] = [ $pwl_p ]
  alter @vinn[pwl] = [ $pwl_n ]
  tran 0.2n $&stop

  let half_vdd = v(vdd)[0] / 2
  let m = 0
  foreach node q0 q1 q2 q3 q4 q5 q6 q7
    let t_read = (m + 2) * period - 3e-9
    let level = -1
    meas tran level find v($node) at=$&t_read
    if level < -0.5
      echo "ERROR: no level on $node in pass $&pass"
      quit 1
    end
    let decision[m] = level gt half_vdd
    let m = m + 1
  end

  if pass = 0
    if vecmax(decision) > 0
      echo "ERROR: a comparator decided high below its window"
      print decision
      quit 1
    end
  end
  if pass = 1
    if vecmin(decision) < 1
      echo "ERROR: a comparator decided low above its window"
      print decision
      quit 1
    end
  end
  if pass > 1
    let hi = decision * trial + (1 - decision) * hi
    let lo = decision * lo + (1 - decision) * trial
  end
  let pass = pass + 1
end

* RESULTS
let threshold = (lo + hi) / 2 * 1e3
let error = abs(threshold - nominal * 1e3)
let m = 0
foreach name threshold_0_mv threshold_1_mv threshold_2_mv threshold_3_mv threshold_4_mv threshold_5_mv threshold_6_mv threshold_7_mv
  let value = threshold[m]
  echo "$name = $&value"
  let m = m + 1
end
let max_threshold_error_mv = vecmax(error)
echo "max_threshold_error_mv = $&max_threshold_error_mv"
echo "resolution_mv = $&resolution"
.endc

.end
