// DWA logic with one input and one output vector for the ngspice d_cosim model.
module dwa_cosim (
  input  logic [11:0] stimulus,  // {dwa_en, rst_n, ph2, ph1d, q[7:0]}
  output logic [7:0]  response   // d[7:0]
);

  dwa core (
    .q      (stimulus[7:0]),
    .ph1d   (stimulus[8]),
    .ph2    (stimulus[9]),
    .rst_n  (stimulus[10]),
    .dwa_en (stimulus[11]),
    .d      (response)
  );

endmodule
