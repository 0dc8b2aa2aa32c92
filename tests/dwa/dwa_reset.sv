// Power-up and reset test of the DWA logic, which counts unknown bits of d.
`timescale 1ns / 1ps

module dwa_reset;

  localparam int RESET_FRAMES = 2;
  localparam int RUN_FRAMES = 24;
  localparam int PRINTED = 20;
  localparam realtime STEP = 0.25;

  logic [7:0] q = 'x;
  logic       ph1d = 1'b0;
  logic       ph2 = 1'b0;
  logic       rst_n = 1'b0;
  logic       dwa_en = 1'b1;
  logic [7:0] d;

  dwa dut (.q, .ph1d, .ph2, .rst_n, .dwa_en, .d);

  int unsigned seed = 32'h6d2b_79f5;
  int          unknowns = 0;
  bit          watching = 1'b0;
  bit          running = 1'b1;

  function automatic int next_code();
    seed ^= seed << 13;
    seed ^= seed >> 17;
    seed ^= seed << 5;
    return int'(seed % 9);
  endfunction

  // SAMPLER
  // Every bit of d must be known from the first phase edge on, in reset and after it.
  initial begin
    wait (watching);
    while (running) begin
      for (int bit_index = 0; bit_index < 8; bit_index++)
        if ($isunknown(d[bit_index])) begin
          unknowns++;
          if (unknowns <= PRINTED)
            $display("unknown: d[%0d] is %b at %0.2f ns, rst_n %b", bit_index, d[bit_index], $realtime, rst_n);
        end
      #STEP;
    end
  end

  // FRAMES
  // The comparators have no decision before the first ph1d fall, so q stays unknown until then.
  task automatic run_frame(logic reset_n);
    rst_n = reset_n;
    #1.7 ph1d = 1'b1;
    watching = 1'b1;
    #77.1 ph1d = 1'b0;
    #1.2 q = 8'((9'h1 << next_code()) - 9'h1);
    #3.8 ph2 = 1'b1;
    #71.2 ph2 = 1'b0;
    #1.25;
  endtask

  initial begin
    for (int frame = 0; frame < RESET_FRAMES; frame++) run_frame(1'b0);
    for (int frame = 0; frame < RUN_FRAMES; frame++) run_frame(1'b1);
    running = 1'b0;
    #STEP;
    $display("unknowns = %0d", unknowns);
    $finish;
  end

endmodule
