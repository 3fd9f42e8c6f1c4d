// ngspice's vlnggen reorders ports, so d_cosim gets exactly one input and one output vector
module cutoff_counter_cosim (
  input  logic [2:0]  din,
  output logic [10:0] dout
);

  cutoff_counter counter (
    .clk_ref (din[0]),
    .osc     (din[1]),
    .te      (din[2]),
    .count   (dout[9:0]),
    .done    (dout[10])
  );

endmodule
