`timescale 1ns/1ps

module reset_tb;

  logic       clk_ref;
  logic       osc;
  logic       te;
  logic [9:0] count;
  logic       done;
  int         unknown = 0;
  int         nonzero = 0;

  cutoff_counter dut (.clk_ref, .osc, .te, .count, .done);

  initial begin
    #25 clk_ref = 1'b0;
    forever #50 clk_ref = ~clk_ref;
  end

  initial begin
    #10 osc = 1'b0;
    #10 te = 1'b0;
    #100;

    for (int bit_index = 0; bit_index < 10; bit_index++) begin
      unknown += $isunknown(count[bit_index]);
      nonzero += count[bit_index] === 1'b1;
    end
    unknown += $isunknown(done);
    nonzero += done === 1'b1;

    $display("unknown_outputs = %0d", unknown);
    $display("nonzero_outputs = %0d", nonzero);
    $finish(0);
  end

endmodule
