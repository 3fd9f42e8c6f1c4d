module cutoff_counter (
  input  logic       clk_ref,
  input  logic       osc,
  input  logic       te,
  output logic [9:0] count,
  output logic       done
);

  localparam int WAIT   = 8;
  localparam int WINDOW = 32;
  localparam int SETTLE = 2;

  logic [1:0] te_sync;
  logic       ref_rst_n;
  logic [5:0] tick;
  logic       window;

  logic [1:0] osc_rst_sync;
  logic       osc_rst_n;
  logic [1:0] window_sync;
  logic [9:0] osc_count;

  // te release into the clk_ref domain
  always_ff @(posedge clk_ref or negedge te)
    if (!te) te_sync <= '0;
    else     te_sync <= {te_sync[0], 1'b1};

  assign ref_rst_n = te_sync[1];

  // window timing
  always_ff @(posedge clk_ref or negedge ref_rst_n)
    if (!ref_rst_n) begin
      tick   <= '0;
      window <= 1'b0;
      done   <= 1'b0;
      count  <= '0;
    end else if (!done) begin
      tick <= tick + 6'd1;
      if (tick == 6'(WAIT - 1))
        window <= 1'b1;
      if (tick == 6'(WAIT + WINDOW - 1))
        window <= 1'b0;
      if (tick == 6'(WAIT + WINDOW + SETTLE - 1)) begin
        // osc_count froze within three osc periods of the window closing, so a plain capture is safe
        count <= osc_count;
        done  <= 1'b1;
      end
    end

  // te release into the osc domain
  always_ff @(posedge osc or negedge te)
    if (!te) osc_rst_sync <= '0;
    else     osc_rst_sync <= {osc_rst_sync[0], 1'b1};

  assign osc_rst_n = osc_rst_sync[1];

  // window into the osc domain
  always_ff @(posedge osc or negedge osc_rst_n)
    if (!osc_rst_n) window_sync <= '0;
    else            window_sync <= {window_sync[0], window};

  // edge counter
  always_ff @(posedge osc or negedge osc_rst_n)
    if (!osc_rst_n)
      osc_count <= '0;
    else if (window_sync[1] && osc_count != 10'd1023)
      osc_count <= osc_count + 10'd1;

endmodule
