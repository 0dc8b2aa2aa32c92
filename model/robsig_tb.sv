// Testbench that runs the loop model from a parameter file and writes one line a cycle.
`timescale 1ns / 10ps

module robsig_tb;

  localparam real PI = 3.14159265358979;

  logic       ph1d = 1'b1, ph2 = 1'b0, rst_n = 1'b0, dwa_en = 1'b1, replay = 1'b0;
  logic [7:0] d_replay = 8'h0F, d;
  logic [3:0] code;
  real        u = 0.0, noise = 0.0, v1, v2;

  robsig_model dut (.*);

  // OPTIONS
  string params_path, input_path, replay_path, out_path;
  int    cycles = 66560, reset_cycles = 2, bin = 0, points = 65536, seed = 1;
  real   amplitude = 0.0, noise_v2 = 0.0, mismatch_pct = 0.0, v1_start = 0.0, v2_start = 0.0;
  int    use_dwa = 1, use_noise = 1;

  // NOISE SEQUENCE
  // xorshift64*, then Box-Muller, so a seed gives the same sequence on every host.
  longint unsigned state;

  function automatic real uniform();
    state ^= state >> 12;
    state ^= state << 25;
    state ^= state >> 27;
    return (real'((state * 64'h2545F4914F6CDD1D) >> 11) + 0.5) / 9007199254740992.0;
  endfunction

  function automatic real gaussian();
    return $sqrt(-2.0 * $ln(uniform())) * $cos(2.0 * PI * uniform());
  endfunction

  // PARAMETER FILE
  // One "name value" a line; an indexed name ends in _K, K in digits.
  task automatic read_params(input string path);
    int file, found, split, index;
    string name, base;
    real value;
    file = $fopen(path, "r");
    if (file == 0) $fatal(1, "cannot open parameter file %s", path);
    dut.points = '{0, 0};
    dut.a1 = 0.0;
    dut.b2 = 0.0;
    dut.c2 = 0.0;
    while (!$feof(file)) begin
      found = $fscanf(file, "%s %f\n", name, value);
      if (found != 2) begin
        if ($feof(file)) break;
        $fatal(1, "unreadable line in %s", path);
      end
      split = -1;
      for (int i = name.len() - 1; i > 0; i--)
        if (name[i] == "_") begin
          split = i;
          break;
        end else if (name[i] < "0" || name[i] > "9") break;
      base = split > 0 ? name.substr(0, split - 1) : name;
      index = split > 0 ? name.substr(split + 1, name.len() - 1).atoi() : 0;
      if (index < 0 || index >= 64 || (index >= 8 && base inside {"threshold", "unit1", "unit2"}))
        $fatal(1, "index out of range in %s of %s", name, path);
      case (base)
        "a1":             dut.a1 = value;
        "b2":             dut.b2 = value;
        "c2":             dut.c2 = value;
        "threshold":      dut.threshold[index] = value;
        "unit1":          dut.unit[0][index] = value;
        "unit2":          dut.unit[1][index] = value;
        "level1":         begin dut.level[0][index] = value; dut.points[0]++; end
        "level2":         begin dut.level[1][index] = value; dut.points[1]++; end
        "gain1_db":       dut.gain_db[0][index] = value;
        "gain2_db":       dut.gain_db[1][index] = value;
        "swing1":         dut.swing[0] = value;
        "swing2":         dut.swing[1] = value;
        "tau1_ns":        dut.tau_ns[0] = value;
        "tau2_ns":        dut.tau_ns[1] = value;
        "slew1_v_per_ns": dut.slew_v_per_ns[0] = value;
        "slew2_v_per_ns": dut.slew_v_per_ns[1] = value;
        "settle_ns":      dut.settle_ns = value;
        "input_noise_v2": noise_v2 = value;
        default:          $fatal(1, "unknown parameter %s in %s", name, path);
      endcase
    end
    $fclose(file);
    if (dut.points[0] < 2 || dut.points[1] < 2) $fatal(1, "gain curves missing in %s", path);
    if (dut.a1 <= 0.0 || dut.b2 <= 0.0 || dut.c2 <= 0.0) $fatal(1, "a1, b2 or c2 missing in %s", path);
  endtask

  // STIMULUS FILES
  // One input value a cycle, or one d byte in hex with the v1 and v2 that start the cycle.
  real        stimulus [$];
  logic [7:0] replayed [$];
  real        replayed_v1 [$], replayed_v2 [$];

  task automatic read_inputs(input string path);
    int file;
    real value;
    file = $fopen(path, "r");
    if (file == 0) $fatal(1, "cannot open input file %s", path);
    while ($fscanf(file, "%f\n", value) == 1) stimulus.push_back(value);
    if (!$feof(file)) $fatal(1, "unreadable line in %s", path);
    $fclose(file);
  endtask

  task automatic read_replay(input string path);
    int file;
    logic [7:0] value;
    real first, second;
    file = $fopen(path, "r");
    if (file == 0) $fatal(1, "cannot open replay file %s", path);
    while ($fscanf(file, "%h %f %f\n", value, first, second) == 3) begin
      replayed.push_back(value);
      replayed_v1.push_back(first);
      replayed_v2.push_back(second);
    end
    if (!$feof(file)) $fatal(1, "unreadable line in %s", path);
    $fclose(file);
  endtask

  // RUN
  int out;
  real v1_decided, v2_decided;

  initial begin
    if (!$value$plusargs("params=%s", params_path)) $fatal(1, "no +params= file");
    if (!$value$plusargs("out=%s", out_path)) $fatal(1, "no +out= file");
    void'($value$plusargs("cycles=%d", cycles));
    void'($value$plusargs("reset=%d", reset_cycles));
    void'($value$plusargs("amplitude=%f", amplitude));
    void'($value$plusargs("bin=%d", bin));
    void'($value$plusargs("points=%d", points));
    void'($value$plusargs("seed=%d", seed));
    void'($value$plusargs("dwa=%d", use_dwa));
    void'($value$plusargs("noise=%d", use_noise));
    void'($value$plusargs("mismatch_pct=%f", mismatch_pct));
    void'($value$plusargs("v1=%f", v1_start));
    void'($value$plusargs("v2=%f", v2_start));
    read_params(params_path);
    if ($value$plusargs("input=%s", input_path)) read_inputs(input_path);
    if ($value$plusargs("replay=%s", replay_path)) read_replay(replay_path);
    if (stimulus.size() > 0 && stimulus.size() < cycles) $fatal(1, "input file shorter than %0d cycles", cycles);
    if (replayed.size() > 0 && replayed.size() < cycles) $fatal(1, "replay file shorter than %0d cycles", cycles);
    state = 64'h9E3779B97F4A7C15 ^ longint'(seed);

    // Injected unit mismatch, drawn before the noise so both depend on the seed alone
    if (mismatch_pct > 0.0)
      for (int i = 0; i < 8; i++) dut.unit[0][i] *= 1.0 + mismatch_pct / 100.0 * gaussian();

    dut.state1 = v1_start;
    dut.state2 = v2_start;
    dwa_en = use_dwa != 0;
    out = $fopen(out_path, "w");
    if (out == 0) $fatal(1, "cannot write %s", out_path);

    // Reset holds code 4 for the first cycles, as in the transistor benches
    for (int n = 0; n < cycles; n++) begin
      #1 rst_n = n >= reset_cycles;
      if (stimulus.size() > 0) u = stimulus[n];
      else u = amplitude * $sin(2.0 * PI * real'(bin) * real'(n) / real'(points));
      noise = use_noise != 0 ? $sqrt(noise_v2) * gaussian() : 0.0;
      if (replayed.size() > 0) begin
        replay = 1'b1;
        d_replay = replayed[n];
        dut.state1 = replayed_v1[n];
        dut.state2 = replayed_v2[n];
      end
      #77 ph1d = 1'b0;
      v1_decided = v1;
      v2_decided = v2;
      #5 ph2 = 1'b1;
      #70 ph2 = 1'b0;
      $fwrite(out, "%0d %h %.9f %.9f %.9f %.9f\n", code, d, v1_decided, v2_decided, v1, v2);
      #3 ph1d = 1'b1;
    end
    $fclose(out);
    $finish;
  end

endmodule
