Comparator regeneration time and input range

.param period=156.25n

* SUPPLY AND REFERENCES
Vdd vdd 0 {vdd}
Vcm cm 0 {vdd/2}
Vref_mid ref_mid_src 0 {vdd/2}
Rref_mid ref_mid_src ref_mid 25
Cref_mid ref_mid 0 100p
Vref_high ref_high_src 0 {vdd/2+0.21875}
Rref_high ref_high_src ref_high 25
Cref_high ref_high 0 100p
Vref_low ref_low_src 0 {vdd/2-0.21875}
Rref_low ref_low_src ref_low 25
Cref_low ref_low 0 100p

* CLOCK
* Ideal phases with the clock generator's typical timing (clkgen bench, tt, third cycle),
* so that this bench holds the comparator alone. Each pulse is written as its mid-swing
* times less half its 0.15 ns ramp: ph1 3.89 to 78.67 ns, ph1d 4.68 to 79.40 ns, ph2 85.95
* to 156.84 ns, ph2d 86.62 to 157.52 ns, and phr low from 78.61 to 87.60 ns. Each source
* drives the loop's switch gate load through 200 ohm, which rounds the ramp to about
* 0.2 ns from 10 to 90%, as the generator's slowest edge (0.19 ns); with 50 ohm the
* transient stalled at the phr edge at slow. The loop's clock generator drives the
* comparator in the dwa_path bench and in the quantizer deck.
Vph1 ph1_src 0 pulse(0 {vdd} 3.815n 0.15n 0.15n 74.63n {period})
Rph1 ph1_src ph1 200
Vph1b ph1b_src 0 pulse({vdd} 0 3.815n 0.15n 0.15n 74.63n {period})
Rph1b ph1b_src ph1b 200
Vph1d ph1d_src 0 pulse(0 {vdd} 4.605n 0.15n 0.15n 74.57n {period})
Rph1d ph1d_src ph1d 200
Vph2 ph2_src 0 pulse(0 {vdd} 85.875n 0.15n 0.15n 70.74n {period})
Rph2 ph2_src ph2 200
Vph2b ph2b_src 0 pulse({vdd} 0 85.875n 0.15n 0.15n 70.74n {period})
Rph2b ph2b_src ph2b 200
Vph2d ph2d_src 0 pulse(0 {vdd} 86.545n 0.15n 0.15n 70.75n {period})
Rph2d ph2d_src ph2d 200
Vph2db ph2db_src 0 pulse({vdd} 0 86.545n 0.15n 0.15n 70.75n {period})
Rph2db ph2db_src ph2db 200
Vphr phr_src 0 pulse({vdd} 0 78.535n 0.15n 0.15n 8.84n {period})
Rphr phr_src phr 200
Cph1 ph1 0 0.3p ; switch gates
Cph1b ph1b 0 0.3p ; switch gates
Cph1d ph1d 0 0.3p ; switch gates
Cph2 ph2 0 0.3p ; switch gates
Cph2b ph2b 0 0.3p ; switch gates
Cph2d ph2d 0 0.1p ; switch gates
Cph2db ph2db 0 0.1p ; switch gates
Cphr phr 0 0.15p ; comparator resets

* INPUT
* written by the control block, one value a cycle, on top of the trip point
Vinp inp_pattern cm pwl(0 0 1u 0)
Vinn inn_pattern cm pwl(0 0 1u 0)
Einp inp_src inp_pattern centre 0 0.5
Einn inn_src inn_pattern centre 0 -0.5
Rinp inp_src inp 50
Rinn inn_src inn 50
Cinp inp 0 0.5p ; second integrator output
Cinn inn 0 0.5p ; second integrator output

* COMPARATORS
* thresholds of 0 and +/-437.5 mV, the middle and outer comparators of the quantizer
Xmiddle inp inn ref_mid ref_mid ref_mid ph1 ph1b ph2 ph2b ph2d ph2db ph1d phr q_middle qb_middle vdd 0 comparator
Xupper inp inn ref_high ref_low ref_mid ph1 ph1b ph2 ph2b ph2d ph2db ph1d phr q_upper qb_upper vdd 0 comparator
Xlower inp inn ref_low ref_high ref_mid ph1 ph1b ph2 ph2b ph2d ph2db ph1d phr q_lower qb_lower vdd 0 comparator
Cq_middle q_middle 0 10f ; logic pins
Cq_upper q_upper 0 10f ; logic pins
Cq_lower q_lower 0 10f ; logic pins

* TRIP POINT
* A 1 uV overdrive is only one if it is taken about the comparator's own trip point, and
* the drawn cell trips 0.2 to 0.4 mV from zero. centre = vtrip + servo. In the search,
* a successive approximation after each decision moves the servo by 0.5 mV, then 0.25 mV
* and so on over twelve cycles, down when q_middle is high and up when it is low; the
* step is a charge of 18 ns into 1 pF, taken in the integrate phase while q holds. After
* the search the servo is off and vtrip holds the value that it found.
Vtrip centre servo dc 0
Vsar sar 0 dc 1
Vwindow window 0 pulse(0 1 100n 1n 1n 18n {period})
Cservo servo 0 1p
Rservo servo 0 1e12
Bsar 0 servo I = v(sar) * v(window) * (time < 12 * period) * 1p / 19n * 0.5e-3
+ * pow(0.5, floor(time / period)) * (1 - 2 * (v(q_middle) > v(vdd) / 2))

* STEP MARKS
* Only the clock edges that set the stored charges and the decision need a fine time step:
* ph2's and ph2d's fall, which leave the clear and tap charges, up to ph1d's rise (0.2 to
* 5.2 ns into each cycle), and ph1's fall through the latch's decision (78.3 to 82.5 ns).
* The control block puts a breakpoint every 40 ps in those windows, where ngspice starts
* the step after each breakpoint at a tenth of the spacing: the steps there averaged 8.7 ps
* and stayed under 22 ps (dwa_path at slow). Elsewhere the step is capped at 1 ns.
* The marks are written out for every cycle of the run, not as a repeating PWL: where the
* repeat wraps, ngspice folds the time back into the pattern, and a time that lands an ulp
* short of the wrap sets the next breakpoint an ulp ahead; the step of 1e-21 s that
* follows does not converge (timestep too small in the input range run: at 21 periods
* at tt on another machine, and at 19 periods at slow here with glibc's FMA and AVX2
* mathematics functions switched off).
Vmark mark 0 pwl(0 0 1 0)
Rmark mark 0 1k

* LATCH NODE PROBES
* A fourth comparator is held in reset (phr and ph2 high) and takes the AC probes.
Xcap cm cm ref_mid ref_mid ref_mid 0 vdd vdd 0 vdd 0 0 vdd q_cap qb_cap vdd 0 comparator
Cq_cap q_cap 0 10f
Cqb_cap qb_cap 0 10f
Iprobe_set_drain 0 xcap.set_drain dc 0 ac 0
Iprobe_reset_drain 0 xcap.reset_drain dc 0 ac 0
Iprobe_set_bar 0 xcap.set_bar dc 0 ac 0
Iprobe_reset_bar 0 xcap.reset_bar dc 0 ac 0

.control
set num_threads=1
save v(vdd) v(ph1d) v(q_middle) v(q_upper) v(q_lower) v(centre)
let period = 156.25e-9
let regen_1mv_ns = -1
let regen_1uv_ns = -1

* STEP MARKS
* pairs of (time, 0) for thirteen cycles, the longest run that takes them: entry p is a
* time where p is even, and mark i = p/2 is the j-th of the cycle's 125 + 105 marks
let first_window = 125
let per_cycle = first_window + 105
let p = vector(2 * 13 * per_cycle)
let i = floor(p / 2)
let odd = p - 2 * i
let cycle_of = floor(i / per_cycle)
let j = i - per_cycle * cycle_of
let in_first = j lt first_window
let offset = in_first * (0.2e-9 + j * 40e-12) + (1 - in_first) * (78.3e-9 + (j - first_window) * 40e-12)
let marks = (1 - odd) * (cycle_of * period + offset)
alter @vmark[pwl] = marks

* TRIP POINT SEARCH
* with the pattern at zero and the time step of the regeneration runs below
let stop = 13 * period
tran 5p $&stop 0 1n
let trip = v(centre)[length(v(centre)) - 1]
let trip_uv = trip * 1e6
echo "trip_uv = $&trip_uv"
set trip_text = "$&trip"
setplot const
alter vsar dc = 0
alter vtrip dc = $trip_text

* REGENERATION
* The sign of the overdrive flips every cycle, so q rises in odd cycles and falls in even
* ones. Cycles 0 and 1 settle from the operating point (at fast the first 1 uV decision
* after it came out high at -1 uV), and the slowest of the decisions in cycles 2 to 5 is
* kept.
foreach overdrive 1e-3 1e-6
  set pwl_p = "0 0"
  set pwl_n = "0 0"
  let previous = -$overdrive
  let cycle = 0
  while cycle < 6
    let t_step = cycle * period + 5e-9
    let t_end = t_step + 1e-9
    let value = $overdrive * (4 * (cycle / 2 - floor(cycle / 2)) - 1)
    if cycle = 0
      let value = -$overdrive
    end
    let half_old = previous / 2
    let half_old_n = -half_old
    let half_new = value / 2
    let half_new_n = -half_new
    set pwl_p = "$pwl_p $&t_step $&half_old $&t_end $&half_new"
    set pwl_n = "$pwl_n $&t_step $&half_old_n $&t_end $&half_new_n"
    let previous = value
    let cycle = cycle + 1
  end
  alter @vinp[pwl] = [ $pwl_p ]
  alter @vinn[pwl] = [ $pwl_n ]
  * Against a 20 ps cap over the whole run (the bench's last form), the step marks gave the
  * 1 mV times within 0.2%, the 1 uV times within 1.4% and the trip points within 2 uV at
  * every corner (slow: 1.0564 and 1.5842 ns against 1.057 and 1.5629 ns), in under a third
  * of the time.
  let stop = 6 * period
  tran 5p $&stop 0 1n

  let half = v(vdd)[0] / 2
  let worst = -1
  let cycle = 2
  while cycle < 6
    let start = cycle * period
    let t_clock = -1
    let t_q = -1
    meas tran t_clock when v(ph1d)=$&half fall=1 td=$&start
    if t_clock < 0
      echo "ERROR: no clock fall in cycle $&cycle"
      quit 1
    end
    meas tran t_q when v(q_middle)=$&half cross=1 td=$&t_clock
    if t_q < 0
      echo "ERROR: q did not switch in cycle $&cycle at $overdrive V overdrive"
      quit 1
    end
    if t_q > start + period
      echo "ERROR: q switched after cycle $&cycle at $overdrive V overdrive"
      quit 1
    end
    let worst = max(worst, t_q - t_clock)
    let cycle = cycle + 1
  end
  if $overdrive = 1e-3
    let regen_1mv_ns = worst * 1e9
  else
    let regen_1uv_ns = worst * 1e9
  end
end

* INPUT RANGE
* The trip point goes back to zero, as in the loop. Each input steps over VCM - 0.35 V to
* VCM + 0.35 V in five levels, 25 cycles in all, and each of the three comparators must
* decide (inp - inn) against its threshold.
* The vectors go to the constant plot, so the next transient can still see them.
setplot const
let levels = (vector(5) - 2) * 0.175
let thresholds = vector(3)
let thresholds[0] = 0
let thresholds[1] = 0.4375
let thresholds[2] = -0.4375
let cases = 25
set pwl_p = "0 0"
set pwl_n = "0 0"
let old_p = 0
let old_n = 0
let index = 0
while index < cases
  let t_step = (index + 1) * period + 5e-9
  let t_end = t_step + 1e-9
  let new_p = levels[floor(index / 5)]
  let new_n = levels[index - 5 * floor(index / 5)]
  set pwl_p = "$pwl_p $&t_step $&old_p $&t_end $&new_p"
  set pwl_n = "$pwl_n $&t_step $&old_n $&t_end $&new_n"
  let old_p = new_p
  let old_n = new_n
  let index = index + 1
end
alter @vinp[pwl] = [ $pwl_p ]
alter @vinn[pwl] = [ $pwl_n ]
alter vtrip dc = 0
alter @vmark[pwl] = [ 0 0 1 0 ]
* A 1 ns cap on the time step here flipped latches at their reset in 9 of the 70 decisions at
* fast, so the step stays capped at the 0.1 ns print step.
let stop = (cases + 1) * period
tran 0.1n $&stop

let half = v(vdd)[0] / 2
let failures = 0
let checked = 0
let index = 0
while index < cases
  let difference = levels[floor(index / 5)] - levels[index - 5 * floor(index / 5)]
  let t_read = (index + 2) * period - 3e-9
  let which = 0
  foreach name middle upper lower
    let threshold = thresholds[which]
    let which = which + 1
    if abs(difference - threshold) gt 0.01
      let level = -1
      meas tran level find v(q_$name) at=$&t_read
      if level < -0.5
        echo "ERROR: no level on q_$name in range step $&index"
        quit 1
      end
      let expected = difference gt threshold
      let decided = level gt half
      let checked = checked + 1
      if expected ne decided
        let failures = failures + 1
      end
    end
  end
  let index = index + 1
end

if regen_1mv_ns < 0
  echo "ERROR: no regeneration time at 1 mV"
  quit 1
end
if regen_1uv_ns < 0
  echo "ERROR: no regeneration time at 1 uV"
  quit 1
end
if checked ne 70
  echo "ERROR: $&checked range decisions checked instead of 70"
  quit 1
end
echo "regen_1mv_ns = $&regen_1mv_ns"
echo "regen_1uv_ns = $&regen_1uv_ns"
echo "range_failures = $&failures"

* LATCH NODE CAPACITANCE
* Each node takes 1 A at 100 MHz in turn. Its total capacitance, devices and wiring, is
* the imaginary part of 1/v over 2 pi f.
save v(xcap.set_drain) v(xcap.reset_drain) v(xcap.set_bar) v(xcap.reset_bar)
setplot const
let node_ff = vector(4)
let index = 0
foreach node set_drain reset_drain set_bar reset_bar
  alter iprobe_$node acmag = 1
  ac lin 1 100meg 100meg
  alter iprobe_$node acmag = 0
  let value = imag(1 / v(xcap.$node)) / (2 * pi * 100e6) * 1e15
  set value = "$&value"
  echo "{$node}_ff = $value"
  setplot const
  let node_ff[index] = $value
  let index = index + 1
end
let drain_mismatch_pct = 200 * abs(node_ff[0] - node_ff[1]) / (node_ff[0] + node_ff[1])
let bar_mismatch_pct = 200 * abs(node_ff[2] - node_ff[3]) / (node_ff[2] + node_ff[3])
echo "drain_mismatch_pct = $&drain_mismatch_pct"
echo "bar_mismatch_pct = $&bar_mismatch_pct"
.endc

.end
