// Self-checking bench of the DWA logic, driven with the loop's phase timing.
`timescale 1ns / 1ps

module dwa_bench;

  localparam int UNITS = 8;
  localparam int RANDOM_FRAMES = 4000;
  localparam int DISABLED_FRAMES = 200;

  logic [7:0] q = '0;
  logic       ph1d = 1'b0;
  logic       ph2 = 1'b0;
  logic       rst_n = 1'b0;
  logic       dwa_en = 1'b1;
  logic [7:0] d;

  dwa dut (.q, .ph1d, .ph2, .rst_n, .dwa_en, .d);

  // REFERENCE STATE
  int unsigned seed = 32'h2545_f491;
  int          failures = 0;
  int          frame = 0;
  int          pointer = 0;
  int          balance_total = 0;
  int          used[UNITS];

  function automatic logic [7:0] thermometer(int code);
    return 8'((9'h1 << code) - 9'h1);
  endfunction

  function automatic logic [7:0] rotate_left(logic [7:0] value, int shift);
    return 8'({value, value} >> (UNITS - shift));
  endfunction

  // xorshift32, so the order is the same in every simulator
  function automatic int next_code();
    seed ^= seed << 13;
    seed ^= seed >> 17;
    seed ^= seed << 5;
    return int'(seed % 9);
  endfunction

  function automatic void fail(string message);
    failures++;
    $display("failure: frame %0d: %s", frame, message);
  endfunction

  function automatic void restart_balance();
    balance_total = 0;
    for (int unit = 0; unit < UNITS; unit++) used[unit] = 0;
  endfunction

  // UNIT BALANCE
  // After the pointer has gone round k times since the count started, every unit has been
  // used exactly k times, and in between no unit leads another by more than one use.
  function automatic void count_use(logic [7:0] selected, int code);
    int lowest;
    int highest;
    for (int unit = 0; unit < UNITS; unit++) used[unit] += int'(selected[unit]);
    lowest = used[0];
    highest = used[0];
    for (int unit = 1; unit < UNITS; unit++) begin
      lowest = used[unit] < lowest ? used[unit] : lowest;
      highest = used[unit] > highest ? used[unit] : highest;
    end
    balance_total += code;
    if (highest - lowest > 1)
      fail($sformatf("unit uses %0d to %0d differ by more than one", lowest, highest));
    if (balance_total % UNITS == 0 && highest != lowest)
      fail($sformatf("after %0d full rotations the units were used %0d to %0d times",
                     balance_total / UNITS, lowest, highest));
  endfunction

  // ONE FRAME
  // The frame starts at the rise of CLK. ph1d rises at 1.7 ns and the pointer takes the code
  // that q still holds, q settles 1.2 ns after ph1d falls at 78.8 ns, and the latch, open
  // while ph2 is low, closes when ph2 rises at 83.8 ns and holds until 155 ns.
  task automatic run_frame(int code, logic enable = 1'b1, logic reset_n = 1'b1);
    logic [7:0] expected;
    logic [7:0] held;

    dwa_en = enable;
    rst_n = reset_n;
    #1.7 ph1d = 1'b1;
    if (!reset_n || !enable) pointer = 0;
    else pointer = (pointer + $countones(q)) % UNITS;
    #77.1 ph1d = 1'b0;
    #1.2 q = thermometer(code);
    expected = rotate_left(thermometer(code), pointer);

    // The latch is open while ph2 is low, so d follows q before ph2 rises.
    #3.5 if (reset_n && d !== expected)
      fail($sformatf("code %0d gave d %b before ph2 rose, expected %b", code, d, expected));
    #0.3 ph2 = 1'b1;

    #1.0 held = d;
    if (!reset_n) begin
      if (held !== 8'h0F) fail($sformatf("d %b in reset, expected 00001111", held));
    end else begin
      if ($countones(held) != code || $isunknown(held))
        fail($sformatf("code %0d gave d %b with %0d ones", code, held, $countones(held)));
      if (held !== expected)
        fail($sformatf("code %0d at pointer %0d gave d %b, expected %b", code, pointer, held, expected));
      if (!enable && held !== thermometer(code))
        fail($sformatf("code %0d with dwa_en low gave d %b, not the thermometer code", code, held));
      if (enable) count_use(held, code);
    end

    // A closed latch ignores q, which is disturbed here and restored before ph1d rises.
    #30.0 q = thermometer((code + 4) % (UNITS + 1));
    #30.0 q = thermometer(code);
    #10.0 if (d !== held) fail($sformatf("d moved from %b to %b while ph2 was high", held, d));
    #0.2 ph2 = 1'b0;
    #1.25 frame++;
  endtask

  // Steers the pointer to a chosen unit with one code, then applies the code under test.
  task automatic run_at_pointer(int target, int code);
    run_frame((target - pointer - $countones(q) + 2 * UNITS) % UNITS);
    run_frame(code);
  endtask

  initial begin
    // RESET, WITH CODES ARRIVING
    for (int code = 0; code <= UNITS; code += 4) run_frame(code, 1'b1, 1'b0);
    run_frame(0);
    restart_balance();

    // EVERY CODE IN ORDER
    for (int code = 0; code <= UNITS; code++) run_frame(code);

    // WORST-CASE ORDERS
    for (int repeat_count = 0; repeat_count < 2 * UNITS; repeat_count++) run_frame(8);
    for (int repeat_count = 0; repeat_count < 2 * UNITS; repeat_count++) run_frame(0);
    for (int repeat_count = 0; repeat_count < 2 * UNITS; repeat_count++) begin
      run_frame(7);
      run_frame(1);
    end
    for (int repeat_count = 0; repeat_count < 2 * UNITS; repeat_count++) run_frame(5);
    for (int repeat_count = 0; repeat_count < 2 * UNITS; repeat_count++) run_frame(3);
    for (int repeat_count = 0; repeat_count < UNITS; repeat_count++) begin
      run_frame(1);
      run_frame(8);
      run_frame(0);
      run_frame(7);
    end

    // EVERY CODE AT EVERY POINTER
    for (int target = 0; target < UNITS; target++)
      for (int code = 0; code <= UNITS; code++) run_at_pointer(target, code);

    // RANDOM ORDER, FIXED SEED
    for (int count = 0; count < RANDOM_FRAMES; count++) run_frame(next_code());

    // DWA DISABLED
    for (int code = 0; code <= UNITS; code++) run_frame(code, 1'b0);
    for (int count = 0; count < DISABLED_FRAMES; count++) run_frame(next_code(), 1'b0);

    // ENABLED AGAIN FROM POINTER 0
    restart_balance();
    for (int count = 0; count < DISABLED_FRAMES; count++) run_frame(next_code());

    $display("%0d frames checked", frame);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
