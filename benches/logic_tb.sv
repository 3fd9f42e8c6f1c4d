`timescale 1ns/1ps

module logic_tb;

  localparam realtime REF_PERIOD = 100.0;
  localparam realtime REF_FIRST_RISE = 50.0;
  localparam int TE_SYNC = 2;
  localparam int WAIT = 8;
  localparam int WINDOW = 32;
  localparam int SETTLE = 2;
  localparam int FULL_SCALE = 1023;
  // outlasts a free-running 6-bit timer, so a timer that wraps after done shows
  localparam realtime HOLD = 7000.0;
  localparam realtime SIM_LIMIT = 2.0e6;
  localparam int RANDOM_RUNS = 48;
  localparam int TYPICAL_RUNS = 6;

  logic       clk_ref = 1'b0;
  logic       osc;
  logic       te;
  logic [9:0] count;
  logic       done;

  cutoff_counter dut (.clk_ref, .osc, .te, .count, .done);

  always #(REF_PERIOD / 2) clk_ref = ~clk_ref;

  // oscillator
  // Runs from an always block, since Icarus 12 aborts on fork with an automatic task. Every
  // start and hold bumps osc_run, which ends the running loop at its next edge.
  int      osc_run = 0;
  bit      osc_running = 0;
  realtime osc_period;
  realtime osc_first;
  int      osc_loop;
  int      osc_rises;

  always begin
    wait (osc_running);
    osc_loop = osc_run;
    osc_rises = 0;
    while (osc_loop == osc_run) begin
      #(osc_first + osc_rises * osc_period - $realtime);
      if (osc_loop == osc_run)
        osc = 1'b1;
      #(osc_first + (osc_rises + 0.5) * osc_period - $realtime);
      if (osc_loop == osc_run)
        osc = 1'b0;
      osc_rises++;
    end
  end

  task automatic osc_start(input realtime period, input realtime delay);
    osc_run++;
    osc = 1'b0;
    osc_period = period;
    osc_first = $realtime + delay;
    osc_running = 1;
  endtask

  task automatic osc_hold(input logic level);
    osc_run++;
    osc_running = 0;
    osc = level;
  endtask

  // reference model
  // The count is compared with the osc rises in (open, close], the window that te's two-flop
  // synchronizer and the wait place on clk_ref edges. A rise close to either end can fall on
  // either side of the window's synchronizer in the osc domain, so the start can slip one rise
  // late (one fewer) and the stop one rise late (one more). A running osc may therefore read
  // one above or below the model, a static one must read exactly 0.
  realtime window_open = 0;
  realtime window_close = 0;
  realtime done_at = 0;
  int      ideal = 0;

  always @(posedge osc)
    if ($realtime > window_open && $realtime <= window_close)
      ideal++;

  // outputs after done
  bit frozen = 0;
  int changes = 0;

  always @(count or done)
    if (frozen)
      changes++;

  // checks
  int checks = 0;
  int failures = 0;
  int failed_checks = 0;
  int cases = 0;
  int seed = 7;

  task automatic expect_true(input bit ok);
    checks++;
    if (!ok) begin
      failures++;
      failed_checks++;
    end
  endtask

  task automatic expect_cleared();
    expect_true(count === 10'd0 && done === 1'b0);
  endtask

  task automatic finish_case(input string name, input string detail);
    cases++;
    $display("case %s checks=%0d failed=%0d %s", name, checks, failures, detail);
    checks = 0;
    failures = 0;
  endtask

  // te raised at offset ns after a clk_ref rise, so its synchronizer sees no race
  task automatic te_rise(input realtime offset);
    realtime rise, first_edge;
    rise = REF_FIRST_RISE + ($floor(($realtime - REF_FIRST_RISE) / REF_PERIOD) + 1) * REF_PERIOD + offset;
    #(rise - $realtime);
    first_edge = rise - offset + REF_PERIOD;
    window_open = first_edge + (TE_SYNC + WAIT - 1) * REF_PERIOD;
    window_close = window_open + WINDOW * REF_PERIOD;
    done_at = window_close + SETTLE * REF_PERIOD;
    ideal = 0;
    te = 1'b1;
  endtask

  // te falls and the oscillator stops where it is
  task automatic te_fall();
    te = 1'b0;
    osc_hold(osc);
    #1;
    expect_cleared();
  endtask

  task automatic wait_until(input realtime moment);
    #(moment - $realtime);
  endtask

  // done at its edge, count against the model, then nothing moves for HOLD ns
  task automatic read_out(input bit running, output logic [9:0] got, output int model);
    int low, high;
    wait_until(done_at - 1);
    expect_cleared();
    wait_until(done_at + 1);
    model = ideal;
    low = running ? model - 1 : model;
    high = running ? model + 1 : model;
    low = low > FULL_SCALE ? FULL_SCALE : low;
    high = high > FULL_SCALE ? FULL_SCALE : high;
    got = count;
    expect_true(done === 1'b1);
    expect_true(!$isunknown(count) && count >= low && count <= high);
    frozen = 1;
    changes = 0;
    #(HOLD);
    frozen = 0;
    expect_true(changes == 0 && count === got && done === 1'b1);
  endtask

  task automatic measure(input realtime period, input realtime te_offset, input realtime osc_delay,
                         output logic [9:0] got, output int model);
    te_rise(te_offset);
    osc_start(period, osc_delay);
    read_out(1, got, model);
    te_fall();
    #(REF_PERIOD);
  endtask

  task automatic run_case(input string name, input realtime period, input realtime te_offset,
                          input realtime osc_delay);
    logic [9:0] got;
    int model;
    measure(period, te_offset, osc_delay, got, model);
    finish_case(name, $sformatf("osc_mhz=%.3f count=%0d model=%0d", 1.0e3 / period, got, model));
  endtask

  task automatic stuck_case(input string name, input logic level);
    logic [9:0] got;
    int model;
    osc_hold(level);
    te_rise(37);
    read_out(0, got, model);
    te_fall();
    #(REF_PERIOD);
    finish_case(name, $sformatf("osc=%b count=%0d model=%0d", level, got, model));
  endtask

  initial begin
    #(SIM_LIMIT);
    $display("simulation limit reached at %t", $realtime);
    $finish(0);
  end

  initial begin
    logic [9:0] got, first_got;
    int model, first_model;
    realtime period;

    // osc static during reset, from unknown power-up states
    #10 te = 1'b0;
    osc = 1'b0;
    #(REF_PERIOD);
    expect_cleared();
    measure(1.0e3 / 60.5, 23, 31, got, model);
    finish_case("static_low_reset", $sformatf("count=%0d model=%0d", got, model));

    osc_hold(1'b1);
    #(3 * REF_PERIOD);
    expect_cleared();
    measure(1.0e3 / 60.5, 64, 12, got, model);
    finish_case("static_high_reset", $sformatf("count=%0d model=%0d", got, model));

    // second te pulse starts afresh
    te_rise(41);
    osc_start(1.0e3 / 60.5, 17);
    read_out(1, first_got, first_model);
    te_fall();
    #(2 * REF_PERIOD);
    expect_cleared();
    measure(1.0e3 / 45.0, 58, 9, got, model);
    finish_case("two_pulses", $sformatf("count=%0d,%0d model=%0d,%0d", first_got, got, first_model, model));

    // te dropped halfway through the window
    te_rise(76);
    osc_start(1.0e3 / 60.5, 21);
    wait_until((window_open + window_close) / 2);
    te_fall();
    frozen = 1;
    changes = 0;
    wait_until(done_at + REF_PERIOD);
    frozen = 0;
    expect_true(changes == 0);
    expect_cleared();
    measure(1.0e3 / 52.0, 33, 27, got, model);
    finish_case("te_dropped", $sformatf("count=%0d model=%0d", got, model));

    stuck_case("stuck_low", 1'b0);
    stuck_case("stuck_high", 1'b1);

    run_case("saturation", 2.5, 45, 8);
    run_case("fastest", 1.0e3 / 66.0, 71, 14);

    for (int run = 0; run < TYPICAL_RUNS; run++)
      run_case($sformatf("typical_%0d", run), 1.0e3 / 60.0,
               5 + $dist_uniform(seed, 0, 90000) * 1.0e-3, $dist_uniform(seed, 1000, 17666) * 1.0e-3);

    for (int run = 0; run < RANDOM_RUNS; run++) begin
      period = 1.0e3 / (20.0 + $dist_uniform(seed, 0, 100000) * 1.0e-3);
      run_case($sformatf("random_%0d", run), period,
               5 + $dist_uniform(seed, 0, 90000) * 1.0e-3, 1 + $dist_uniform(seed, 0, 1000) * 1.0e-3 * period);
    end

    $display("failed_checks = %0d", failed_checks);
    $display("cases = %0d", cases);
    $finish(0);
  end

endmodule
