DWA path from the falling delayed sampling phase to the DAC driver inputs

.include $ROOT/spice/dwa_delays.spice
.include $ROOT/spice/dwa.spice

.param od=1m trip=0 sar=1

* SUPPLY, CLOCK AND BIAS
Vdd vdd 0 {vdd}
Vclk clk_src 0 pulse(0 {vdd} 0 0.2n 0.2n 77.925n 156.25n)
* A bare gate behind 50 ohm stalls the transient at clock edges, so the clock and
* comparator inputs carry their real pin loads.
Rclk clk_src clk 50
Cclk clk 0 50f ; pad and wire
Ibias ib 0 10u
Xclkgen clk ib ph1 ph1b ph1d ph1db ph2 ph2b ph2d ph2db phr vdd 0 clkgen

* SWITCH GATE LOADS
Cph1 ph1 0 0.3p
Cph1b ph1b 0 0.3p
Cph1d ph1d 0 0.3p
Cph1db ph1db 0 0.3p
Cph2 ph2 0 0.3p
Cph2b ph2b 0 0.3p
Cph2d ph2d 0 0.1p
Cph2db ph2db 0 0.1p
Cphr phr 0 0.15p

* REFERENCES
Vcm vcm 0 {vdd/2}
Rrefp vcm refp 25
Crefp refp 0 100p
Rrefn vcm refn 25
Crefn refn 0 100p
Vclear vclear_src 0 {vdd/2}
Rclear vclear_src vclear 25
Cclear vclear 0 100p

* INPUT
* The overdrive flips sign every cycle, mid sampling phase, so q4 toggles at every decision.
* It is taken about the comparator's trip point, which the drawn cell has 0.2 to 0.4 mV
* from zero, so that a 1 uV overdrive is one.
Vinp inp_pulse 0 pulse({vdd/2 + trip/2 - od/2} {vdd/2 + trip/2 + od/2} 40n 0.2n 0.2n 156.05n 312.5n)
Vinn inn_pulse 0 pulse({vdd/2 - trip/2 + od/2} {vdd/2 - trip/2 - od/2} 40n 0.2n 0.2n 156.05n 312.5n)
Einp inp_src inp_pulse servo 0 0.5
Einn inn_src inn_pulse servo 0 -0.5
Rinp inp_src inp 50
Rinn inn_src inn 50
Cinp inp 0 0.5p ; second integrator output
Cinn inn 0 0.5p ; second integrator output

* TRIP POINT SEARCH
* With the overdrive at zero, a successive approximation after each decision moves the
* servo by 0.5 mV, then 0.25 mV and so on over twelve cycles, down when q4 is high and up
* when it is low; the step is a charge of 18 ns into 1 pF, taken in the integrate phase
* while q4 holds. The trip parameter then carries what it found, with the servo off.
Vwindow window 0 pulse(0 1 100n 1n 1n 18n 156.25n)
Cservo servo 0 1p
Rservo servo 0 1e12
Bsar 0 servo I = {sar} * v(window) * (time < 12 * 156.25n) * 1p / 19n * 0.5e-3
+ * pow(0.5, floor(time / 156.25n)) * (1 - 2 * (v(q4) > v(vdd) / 2))

* COMPARATOR
* It decides q4 while q0 to q3 are held high and q5 to q7 low, so the code alternates
* between 4 and 5 and the pointer advances by 9 every two cycles. The decided bit then
* lands on every d line, rising on even cycles and falling on odd ones, within 16 cycles.
Xcomparator inp inn refp refn vclear ph1 ph1b ph2 ph2b ph2d ph2db ph1d phr q4 q4b vdd 0 comparator
Cq4 q4 0 10f ; logic pins

* DWA LOGIC
Vrst rst_n 0 pwl(0 0 100n 0 100.2n {vdd})
Xdwa vdd vdd vdd vdd q4 0 0 0 ph1d ph2 rst_n vdd d0 d1 d2 d3 d4 d5 d6 d7 vdd 0 dwa

* DRIVERS
Cd0 d0 0 10f ; wire, as in the flow/dwa.sdc load
Cd1 d1 0 10f ; wire, as in the flow/dwa.sdc load
Cd2 d2 0 10f ; wire, as in the flow/dwa.sdc load
Cd3 d3 0 10f ; wire, as in the flow/dwa.sdc load
Cd4 d4 0 10f ; wire, as in the flow/dwa.sdc load
Cd5 d5 0 10f ; wire, as in the flow/dwa.sdc load
Cd6 d6 0 10f ; wire, as in the flow/dwa.sdc load
Cd7 d7 0 10f ; wire, as in the flow/dwa.sdc load
Xdriver0 d0 ph2d pos_en0 pos_enb0 neg_en0 neg_enb0 vdd 0 dac_driver
Xdriver1 d1 ph2d pos_en1 pos_enb1 neg_en1 neg_enb1 vdd 0 dac_driver
Xdriver2 d2 ph2d pos_en2 pos_enb2 neg_en2 neg_enb2 vdd 0 dac_driver
Xdriver3 d3 ph2d pos_en3 pos_enb3 neg_en3 neg_enb3 vdd 0 dac_driver
Xdriver4 d4 ph2d pos_en4 pos_enb4 neg_en4 neg_enb4 vdd 0 dac_driver
Xdriver5 d5 ph2d pos_en5 pos_enb5 neg_en5 neg_enb5 vdd 0 dac_driver
Xdriver6 d6 ph2d pos_en6 pos_enb6 neg_en6 neg_enb6 vdd 0 dac_driver
Xdriver7 d7 ph2d pos_en7 pos_enb7 neg_en7 neg_enb7 vdd 0 dac_driver

* SWITCH LOADS
Cpos_en0 pos_en0 0 35f
Cpos_enb0 pos_enb0 0 35f
Cneg_en0 neg_en0 0 35f
Cneg_enb0 neg_enb0 0 35f
Cpos_en1 pos_en1 0 35f
Cpos_enb1 pos_enb1 0 35f
Cneg_en1 neg_en1 0 35f
Cneg_enb1 neg_enb1 0 35f
Cpos_en2 pos_en2 0 35f
Cpos_enb2 pos_enb2 0 35f
Cneg_en2 neg_en2 0 35f
Cneg_enb2 neg_enb2 0 35f
Cpos_en3 pos_en3 0 35f
Cpos_enb3 pos_enb3 0 35f
Cneg_en3 neg_en3 0 35f
Cneg_enb3 neg_enb3 0 35f
Cpos_en4 pos_en4 0 35f
Cpos_enb4 pos_enb4 0 35f
Cneg_en4 neg_en4 0 35f
Cneg_enb4 neg_enb4 0 35f
Cpos_en5 pos_en5 0 35f
Cpos_enb5 pos_enb5 0 35f
Cneg_en5 neg_en5 0 35f
Cneg_enb5 neg_enb5 0 35f
Cpos_en6 pos_en6 0 35f
Cpos_enb6 pos_enb6 0 35f
Cneg_en6 neg_en6 0 35f
Cneg_enb6 neg_enb6 0 35f
Cpos_en7 pos_en7 0 35f
Cpos_enb7 pos_enb7 0 35f
Cneg_en7 neg_en7 0 35f
Cneg_enb7 neg_enb7 0 35f

* STEP MARKS
* Only the clock edges that set the comparator's stored charges, its decision and the path
* behind it need a fine time step: from the clock's rise through ph1d's rise (0 to 6.5 ns
* into each cycle at every corner) and from ph1's fall through ph2d's rise (77.5 to 88.5 ns).
* The control block puts a breakpoint every 40 ps in those windows, where ngspice starts
* the step after each breakpoint at a tenth of the spacing: the steps there averaged 8.7 ps
* and stayed under 22 ps (dwa_path at slow). Elsewhere the step is capped at 1 ns. Against
* a 20 ps cap over the whole run (the bench's last form), the marks gave the paths within
* 0.02 ns, the gap within 1 ps and the trip points within 1.1 uV at every corner (slow:
* 3.931 and 4.456 ns against 3.948 and 4.452 ns), in under a third of the time.
* The marks are written out for every cycle of the run, not as a repeating PWL, whose wrap
* can set a breakpoint an ulp ahead (the comparator bench, STEP MARKS).
Vmark mark 0 pwl(0 0 1 0)
Rmark mark 0 1k

.control
set num_threads=1
set wr_vecnames
set wr_singlescale
save v(vdd) v(ph1d) v(ph2) v(d0) v(d1) v(d2) v(d3) v(d4) v(d5) v(d6) v(d7)
save v(pos_en0) v(pos_enb0) v(neg_en0) v(neg_enb0)

* STEP MARKS
* pairs of (time, 0) for the nineteen cycles of the longest run: entry p is a time where p
* is even, and mark i = p/2 is the j-th of the cycle's 162 + 275 marks
let period = 156.25e-9
let first_window = 162
let per_cycle = first_window + 275
let p = vector(2 * 19 * per_cycle)
let i = floor(p / 2)
let odd = p - 2 * i
let cycle_of = floor(i / per_cycle)
let j = i - per_cycle * cycle_of
let in_first = j lt first_window
let offset = in_first * (40e-12 + j * 40e-12) + (1 - in_first) * (77.5e-9 + (j - first_window) * 40e-12)
let marks = (1 - odd) * (cycle_of * period + offset)
* reset drops an alter, so the marks are set again after each reset

* TRIP POINT
save v(servo) v(q4)
alterparam od=0
reset
alter @vmark[pwl] = marks
tran 20p 2.03u 0 1n
let trip = v(servo)[length(v(servo)) - 1]
let trip_uv = trip * 1e6
echo "trip_uv = $&trip_uv"
set trip_text = "$&trip"
alterparam sar=0
alterparam trip=$trip_text

* Both records go to the run folder and measure.path reads them.
foreach overdrive 1m 1u
  alterparam od=$overdrive
  reset
  alter @vmark[pwl] = marks
  tran 20p 2.85u 0 1n
  if $overdrive eq 1m
    wrdata dwa_path_1m.dat vdd ph1d ph2 d0 d1 d2 d3 d4 d5 d6 d7 pos_en0 pos_enb0 neg_en0 neg_enb0
  else
    wrdata dwa_path_1u.dat vdd ph1d ph2 d0 d1 d2 d3 d4 d5 d6 d7 pos_en0 pos_enb0 neg_en0 neg_enb0
  end
end
.endc

.end
