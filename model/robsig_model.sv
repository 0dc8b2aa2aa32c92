// Real-number model of the modulator loop around the DWA logic that is signed off.
module robsig_model (
  input  logic       ph1d,
  input  logic       ph2,
  input  logic       rst_n,
  input  logic       dwa_en,
  input  logic       replay,          // feed back d_replay instead of the DWA output
  input  logic [7:0] d_replay,
  input  real        u,               // differential input, V (1 V is full scale)
  input  real        noise,           // input-referred noise sample, V
  output logic [7:0] d,               // units fed back in this integrate phase
  output logic [3:0] code,
  output real        v1,
  output real        v2
);

  localparam real VREF = 1.0;         // VREFP - VREFN

  // BLOCK RUN TERMS
  // Set by the testbench from the parameter file of this corner and seed.
  // Index 0 is the first integrator, 1 the second.
  localparam int POINTS = 64;
  real a1;                            // 8 Cu1 / Cf1, 0.25 as drawn, from int1's step
  real b2;                            // Cs2 / Cf2, 2 as drawn, c2 times Cs2 / 8 Cu2
  real c2;                            // 8 Cu2 / Cf2, 1 as drawn, from int2's step
  real threshold [8];                 // quantizer, differential v2 at each flip, V
  real unit [2][8];                   // DAC unit capacitance over the mean of its array
  int  points [2];                    // gain curve length
  real level [2][POINTS];             // OTA differential output, V
  real gain_db [2][POINTS];           // OTA DC gain there
  real swing [2];                     // output range, differential, V
  real tau_ns [2];                    // linear settling time constant
  real slew_v_per_ns [2];
  real settle_ns;                     // integrate time to the sampling edge

  logic [7:0] q, d_dwa;

  // QUANTIZER
  always_ff @(negedge ph1d)
    for (int m = 0; m < 8; m++) q[m] <= (v2 > threshold[m]);

  dwa logic_core (
    .q      (q),
    .ph1d   (ph1d),
    .ph2    (ph2),
    .rst_n  (rst_n),
    .dwa_en (dwa_en),
    .d      (d_dwa)
  );

  assign d = replay ? d_replay : d_dwa;

  always_comb begin
    code = '0;
    for (int i = 0; i < 8; i++) code = code + 4'(d[i]);
  end

  // DAC OUTPUTS
  // A unit with d = 1 subtracts VREF / 8, weighted by its own capacitance.
  function automatic real dac(input bit stage, input logic [7:0] select);
    real sum = 0.0;
    for (int i = 0; i < 8; i++) sum += unit[stage][i] * (select[i] ? 1.0 : -1.0);
    return VREF * sum / 8.0;
  endfunction

  function automatic real sampled_share();
    real sum = 0.0;
    for (int i = 0; i < 8; i++) sum += unit[0][i];
    return sum / 8.0;
  endfunction

  // OTA GAIN AT AN OUTPUT LEVEL
  function automatic real gain_at(input bit stage, input real output_level);
    int last = points[stage] - 1;
    real result_db = gain_db[stage][last];
    if (output_level <= level[stage][0]) result_db = gain_db[stage][0];
    else
      for (int k = last - 1; k >= 0; k--)
        if (output_level >= level[stage][k] && output_level < level[stage][k + 1])
          result_db = gain_db[stage][k] + (gain_db[stage][k + 1] - gain_db[stage][k])
                      * (output_level - level[stage][k]) / (level[stage][k + 1] - level[stage][k]);
    return 10.0 ** (result_db / 20.0);
  endfunction

  // INTEGRATOR
  // A finite gain A moves the pole to (1 + 1/A) / (1 + (1 + a)/A) and scales the charge by
  // 1 / (1 + (1 + a)/A), where a is all sampling capacitance over the feedback capacitance.
  // A is taken at the ideal new output, so the gain curve makes the leak signal-dependent.
  function automatic real integrate(input bit stage, input real state, input real charge,
                                    input real a);
    real gain, pole, scale, step, size, settled, slewing_ns, tau, slew;
    gain = gain_at(stage, state + charge);
    pole = (1.0 + 1.0 / gain) / (1.0 + (1.0 + a) / gain);
    scale = 1.0 / (1.0 + (1.0 + a) / gain);
    step = pole * state + scale * charge - state;
    size = step < 0 ? -step : step;
    tau = tau_ns[stage];
    slew = slew_v_per_ns[stage];

    // Slewing, then linear settling, until the sampling edge
    if (size <= slew * tau)
      settled = step * (1.0 - $exp(-settle_ns / tau));
    else begin
      slewing_ns = size / slew - tau;
      if (slewing_ns >= settle_ns)
        settled = (step > 0 ? 1.0 : -1.0) * slew * settle_ns;
      else
        settled = step - (step > 0 ? 1.0 : -1.0) * slew * tau * $exp(-(settle_ns - slewing_ns) / tau);
    end

    // Output range
    if (state + settled > swing[stage]) return swing[stage];
    if (state + settled < -swing[stage]) return -swing[stage];
    return state + settled;
  endfunction

  // LOOP
  // int2 integrates the v1 that it sampled while int1 held, so both update on the same
  // edge from the old states. Reset acts on the DWA logic alone, as in the circuit.
  real state1, state2;

  initial begin
    state1 = 0.0;
    state2 = 0.0;
  end

  always_ff @(posedge ph2) begin
    state1 <= integrate(0, state1, a1 * (sampled_share() * (u + noise) - dac(0, d)), a1);
    state2 <= integrate(1, state2, b2 * state1 - c2 * dac(1, d), b2 + c2);
  end

  assign v1 = state1;
  assign v2 = state2;

endmodule
