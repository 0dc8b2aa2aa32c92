noise: first integrator noise per sample, referred to the input, in both phases
.include $ROOT/spice/int1.spice

* ngspice runs no .noise with KLU, so this deck keeps the sparse solver.
.option sparse

Vdd vdd 0 {vdd}

* SAMPLING PHASE
* ph1 and ph1d high, ph2 low and every enable off: the bottom plates take the input through the
* input switches and the top plates sit on VCMI. VCMI is ideal here, because its source noise is
* common to both sides and would swamp the summed top-plate current that Vsense reads.
Vinp_s vinp_src_s 0 dc {vdd/2} ac 1
Rinp_s vinp_src_s vinp_s 50
Vinn_s vinn_src_s 0 {vdd/2}
Rinn_s vinn_src_s vinn_s 50
Vrefp_s vrefp_src_s 0 {vdd/2+0.5}
Rrefp_s vrefp_src_s vrefp_s 25
Crefp_s vrefp_s 0 100p
Vrefn_s vrefn_src_s 0 {vdd/2-0.5}
Rrefn_s vrefn_src_s vrefn_s 25
Crefn_s vrefn_s 0 100p
Vcmi_s vcmi_s 0 0.5
Vsense vcmi_s top_s 0
Hsense charge_s 0 Vsense 1
Xarray_s vinp_s vinn_s vrefp_s vrefn_s top_s vcmi_s vcmi_s vdd vdd 0 0
+ 0 0 0 0 0 0 0 0
+ vdd vdd vdd vdd vdd vdd vdd vdd
+ 0 0 0 0 0 0 0 0
+ vdd vdd vdd vdd vdd vdd vdd vdd
+ vdd 0 cdac1

* INTEGRATE PHASE
* ph2 high and code 8, so every P unit takes VREFP and every N unit VREFN, and the current
* through each reference pin is that of one side. The clocks and enables are held at DC.
* While ph2 is high the top plates and the summing node float together, so the charge that
* the bottom plates take through the pins is the charge that the phase leaves on Cf1 and the
* OTA input. OTA1's output noise over a1 would also count the share of v1 that follows the
* summing node through Cf1 and is never held, about forty times as much at tt.
Vinp_i vinp_src_i 0 {vdd/2}
Rinp_i vinp_src_i vinp_i 50
Vinn_i vinn_src_i 0 {vdd/2}
Rinn_i vinn_src_i vinn_i 50
Vrefp_i vrefp_src_i 0 dc {vdd/2+0.5} ac 1
Rrefp_i vrefp_src_i vrefp_pin_i 25
Crefp_i vrefp_pin_i 0 100p
Vsensep vrefp_pin_i vrefp_i 0
Vrefn_i vrefn_src_i 0 {vdd/2-0.5}
Rrefn_i vrefn_src_i vrefn_pin_i 25
Crefn_i vrefn_pin_i 0 100p
Vsensen vrefn_pin_i vrefn_i 0
Hsense charge_i 0 poly(2) Vsensep Vsensen 0 1 -1
Vcm_i vcm_src_i 0 {vdd/2}
Rcm_i vcm_src_i vcm_i 25
Ccm_i vcm_i 0 100p
Vcmi_i vcmi_src_i 0 0.5
Rcmi_i vcmi_src_i vcmi_i 25
Ccmi_i vcmi_i 0 100p
Ibias vdd ibias 10u
Xbias ibias ib1 vdd vdd ic1 spare vdd 0 bias
Rspare spare 0 150k
Xint1 vinp_i vinn_i vrefp_i vrefn_i vcmi_i vcm_i v1p v1n ib1 ic1 0 vdd 0 vdd vdd 0
+ vdd vdd vdd vdd vdd vdd vdd vdd
+ 0 0 0 0 0 0 0 0
+ 0 0 0 0 0 0 0 0
+ vdd vdd vdd vdd vdd vdd vdd vdd
+ vdd 0 int1

* DC PATHS
* The summing nodes and the CMFB node hold charge only, so 1e9 H chokes give them the DC point
* that the switching would settle to. Above 100 Hz they are open beside the few picofarads there.
Ehp hp vcmi_i v1p v1n 0.5
Ehn hn vcmi_i v1n v1p 0.5
Lhp hp xint1.sump 1e9
Lhn hn xint1.sumn 1e9
Ecm1 cm1 ic1 v1p vcm_i 0.5
Ecm2 cm2 cm1 v1n vcm_i 0.5
Lcm cm2 xint1.cmfb 1e9

.control
set num_threads=1

* OPERATING POINT AND SAMPLING CAPACITANCE
* The P input alone drives Vsense through the P array, so the current over 2 pi f is Cs1.
set previous = "$curplot"
ac lin 1 1meg 1meg
strcmp same "$curplot" "$previous"
if $same = 0
  echo "ERROR: sampling capacitance run failed"
  quit 1
end
let cs1 = mag(i(vsense)) / (2 * pi * frequency)
set cs1_text = "$&cs1"

* NOISE
* Each run gives the current noise of the charge that the phase leaves on one side less that on
* the other. A failed .noise run makes no new plot, so each run is checked for one.
set previous = "$curplot"
noise v(charge_s) vinp_s dec 20 100 1t
strcmp same "$curplot" "$previous"
if $same = 0
  echo "ERROR: sampling-phase noise run failed"
  quit 1
end
set total_plot = "$curplot"
setplot previous
set sampling_plot = "$curplot"
let current_total = {$total_plot}.onoise_total^2

set previous = "$curplot"
noise v(charge_i) vrefp_i dec 20 100 1t
strcmp same "$curplot" "$previous"
if $same = 0
  echo "ERROR: integrate-phase noise run failed"
  quit 1
end
set total_plot = "$curplot"
setplot previous
set integrate_plot = "$curplot"
let current_total = {$total_plot}.onoise_total^2

* CHARGE
* The band runs from 100 Hz, one bin of a 65,536-point record, below which the record cannot
* tell noise from DC, to 1 THz. The charge density is flat up to the switch poles near 0.2 to
* 2 GHz and falls off above them, and the top decade must hold under 2% of the total. The sums
* are trapezoids in log frequency, and the same sum over the current density is checked against
* the total that ngspice gives.
foreach plot $sampling_plot $integrate_plot
  setplot $plot
  let density = onoise_spectrum^2 / (2 * pi * frequency)^2
  let count = length(frequency)
  let charge = 0
  let top = 0
  let current = 0
  let k = 0
  while k < count - 1
    let step = ln(frequency[k + 1] / frequency[k]) / 2
    let piece = (density[k] * frequency[k] + density[k + 1] * frequency[k + 1]) * step
    let charge = charge + piece
    if frequency[k] > 0.99e11
      let top = top + piece
    end
    let current = current + (onoise_spectrum[k]^2 * frequency[k] + onoise_spectrum[k + 1]^2 * frequency[k + 1]) * step
    let k = k + 1
  end
  if charge <= 0 | top > 0.02 * charge
    echo "ERROR: charge noise in $plot is not held within 100 Hz to 1 THz"
    quit 1
  end
  if abs(current / current_total - 1) > 0.01
    echo "ERROR: integration in $plot gives $&current A^2 against $&current_total A^2 from ngspice"
    quit 1
  end
end

* FIGURES
* Charge over Cs1 is the differential input voltage that would put the same charge on Cs1.
* The kit's low-threshold switches show only part of their thermal noise in triode (a lone
* nfet onto 1 pF reads 0.83 of kT/C at tt, a pfet 0.28 to 0.42), while a passive network holds
* exactly kT/C. The sampling figure is therefore never taken below 2kT/Cs1; the integrate
* figure keeps the simulated switch noise.
setplot const
let cs1 = $cs1_text
let ktc = 2 * boltz * ($temp + 273.15) / cs1
let simulated_noise = {$sampling_plot}.charge / cs1^2
let ktc_ratio = simulated_noise / ktc
if ktc_ratio < 0.2 | ktc_ratio > 2
  echo "ERROR: sampling noise $&ktc_ratio times 2kT/Cs1, so the network or its probe is wrong"
  quit 1
end
let sampling_noise = max(simulated_noise, ktc)
let integrate_noise = {$integrate_plot}.charge / cs1^2
let input_noise = sampling_noise + integrate_noise
let inband_noise = sqrt(input_noise / 32) * 1e6
let cs1_pf = cs1 * 1e12
echo "cs1_pf = $&cs1_pf"
echo "ktc_ratio = $&ktc_ratio"
echo "sampling_noise_v2 = $&sampling_noise"
echo "integrate_noise_v2 = $&integrate_noise"
echo "input_noise_v2 = $&input_noise"
echo "inband_noise_uv = $&inband_noise"
.endc
.end
