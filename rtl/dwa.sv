// Data weighted averaging of the eight DAC unit selects.
module dwa (
  input  logic [7:0] q,       // thermometer, q[0] lowest threshold
  input  logic       ph1d,
  input  logic       ph2,
  input  logic       rst_n,
  input  logic       dwa_en,
  output logic [7:0] d
);

  logic [2:0] pointer;
  logic [3:0] count;
  logic [7:0] stage1, stage2, stage4;

  // ROTATE LEFT BY POINTER
  assign stage1 = pointer[0] ? {q[6:0], q[7]} : q;
  assign stage2 = pointer[1] ? {stage1[5:0], stage1[7:6]} : stage1;
  assign stage4 = pointer[2] ? {stage2[3:0], stage2[7:4]} : stage2;

  // POINTER UPDATE
  always_comb begin
    count = '0;
    for (int i = 0; i < 8; i++) count = count + 4'(q[i]);
  end

  // The comparators reset on this edge, while their SR latches still hold q.
  always_ff @(posedge ph1d or negedge rst_n)
    if (!rst_n)       pointer <= '0;
    else if (!dwa_en) pointer <= '0;
    else              pointer <= pointer + count[2:0];

  // OUTPUT LATCH
  // Reset loads code 4, which feeds back zero so the integrators stay in range.
  always_latch
    if (!rst_n)    d = 8'h0F;
    else if (!ph2) d = stage4;

endmodule
