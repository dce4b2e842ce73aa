`timescale 1ns / 1ns

// Self-checking bench for sukha_cal around a behavioural model of the trimmed current.
module sukha_cal_tb;

  localparam int PERIOD = 1000;
  localparam int RAMP_CYCLES = 10;
  localparam int SETTLE_EDGES = 10;
  localparam int DONE_EDGE = 20;
  localparam int DONE_LIMIT = 40;
  localparam int WATCH_EDGES = DONE_LIMIT - RAMP_CYCLES;
  localparam real REFERENCE_MA = 1.015;
  localparam real ERROR_LOW = -0.39;
  localparam real ERROR_HIGH = 0.43;
  localparam real ERROR_STEP = 0.005;
  localparam logic [4:0] NOMINAL = 5'b01010;

  logic       clk = 1'b0;
  logic       clock_enable = 1'b1;
  logic       rst_n = 1'b0;
  logic       cmp = 1'b0;
  logic       cmp_unknown = 1'b0;
  logic       watching = 1'b0;
  logic [4:0] trim;
  logic       done;
  real        untrimmed = 0.0;

  int failures = 0;
  int unknowns = 0;
  int sweep_runs = 0;

  sukha_cal dut (
      .clk  (clk),
      .rst_n(rst_n),
      .cmp  (cmp),
      .trim (trim),
      .done (done)
  );

  // clock, first rising edge at half a period
  always begin
    #(PERIOD / 2);
    if (clock_enable) clk = ~clk;
  end

  // analog side
  function automatic real current_ma(input real error, input int code);
    return (1.0 + error) * (7.0 + 0.3 * code) / 10.0;
  endfunction

  always @(negedge clk) begin
    if (cmp_unknown || $isunknown(trim)) cmp <= 1'bx;
    else cmp <= current_ma(untrimmed, int'(trim)) > REFERENCE_MA;
  end

  // Test each output on its own. Icarus 13 can report an unknown for a
  // concatenation of known outputs, here {trim, done} while reset is held.
  function automatic bit outputs_unknown();
    return $isunknown(trim) || $isunknown(done);
  endfunction

  // unknown outputs at every clock edge
  always @(posedge clk or negedge clk) begin
    #1;
    if (watching && outputs_unknown()) begin
      unknowns++;
      $display("UNKNOWN at %0t ns: trim %b done %b", $time, trim, done);
    end
  end

  task automatic check(input bit condition, input string what);
    if (!condition) begin
      failures++;
      $display("FAIL at %0t ns: %s (trim %b done %b)", $time, what, trim, done);
    end
  endtask

  task automatic check_known(input string what);
    if (outputs_unknown()) begin
      unknowns++;
      $display("UNKNOWN at %0t ns: %s (trim %b done %b)", $time, what, trim, done);
    end
  endtask

  // Largest code whose current stays at or below the reference, as a perfect search finds.
  function automatic int best_code(input real error);
    int code = 0;
    for (int candidate = 0; candidate < 32; candidate++)
      if (current_ma(error, candidate) <= REFERENCE_MA) code = candidate;
    return code;
  endfunction

  function automatic real ideal_code(input real error);
    real code = (10.0 / (1.0 + error) - 7.0) / 0.3;
    if (code < 0.0) code = 0.0;
    if (code > 31.0) code = 31.0;
    return code;
  endfunction

  task automatic assert_reset(input string what);
    rst_n = 1'b0;
    #1;
    check_known(what);
    check(trim == NOMINAL && done == 1'b0, {what, ": nominal code at once"});
  endtask

  // Supply ramp with reset held, then release on the falling edge that ends it.
  task automatic ramp_and_release(input real error);
    untrimmed = error;
    assert_reset("ramp start");
    repeat (RAMP_CYCLES) begin
      @(posedge clk);
      #1;
      check(trim == NOMINAL && done == 1'b0, "nominal code during the ramp");
    end
    @(negedge clk);
    rst_n = 1'b1;
  endtask

  // Settling, five bits of two cycles each, and the code held after done.
  task automatic check_search(input real error, input string what);
    logic [4:0] previous = NOMINAL;
    logic [4:0] final_code = 5'b00000;
    int done_at = 0;
    int expected;
    real ideal;

    for (int edge_index = 1; edge_index <= WATCH_EDGES; edge_index++) begin
      @(posedge clk);
      #1;
      if (edge_index < SETTLE_EDGES)
        check(trim == NOMINAL, {what, ": nominal code while settling"});
      if (edge_index >= SETTLE_EDGES && edge_index < DONE_EDGE) begin
        int bit_index = 4 - (edge_index - SETTLE_EDGES) / 2;
        if ((edge_index - SETTLE_EDGES) % 2 == 0) begin
          check(trim[bit_index] == 1'b1, {what, ": trial bit set"});
          check((trim & ((5'b00001 << bit_index) - 5'b00001)) == 5'b00000,
                {what, ": bits below the trial clear"});
        end else begin
          check(trim == previous, {what, ": trial held for two cycles"});
        end
      end
      if (done_at == 0 && done === 1'b1) begin
        done_at = edge_index;
        final_code = trim;
      end
      if (done_at != 0 && edge_index > done_at) begin
        check(trim == final_code, {what, ": code held after done"});
        check(done === 1'b1, {what, ": done held"});
      end
      if (done_at == 0) check(done === 1'b0, {what, ": done low during the search"});
      previous = trim;
    end

    check(done_at == DONE_EDGE, {what, ": done on the twentieth edge after release"});
    check(done_at != 0 && RAMP_CYCLES + done_at <= DONE_LIMIT,
          {what, ": done within the cycle limit from the ramp start"});

    expected = best_code(error);
    ideal = ideal_code(error);
    check(int'(final_code) == expected, {what, ": final code is the best reachable"});
    check(int'(final_code) >= ideal - 1.0 && int'(final_code) <= ideal + 1.0,
          {what, ": final code within one step of the ideal"});
    if (int'(final_code) != expected)
      $display("  untrimmed error %0.3f: code %0d, expected %0d", error, final_code, expected);
  endtask

  initial begin
    #1;
    check_known("time zero");
    check(trim == NOMINAL && done == 1'b0, "nominal code from time zero");
    watching = 1'b1;

    // trim range sweep, the first ramp starting at time zero
    for (real error = ERROR_LOW; error <= ERROR_HIGH + ERROR_STEP / 2; error += ERROR_STEP) begin
      if (sweep_runs > 0) @(negedge clk);
      ramp_and_release(error);
      check_search(error, "sweep");
      sweep_runs++;
    end
    check(sweep_runs == 165, "sweep covers the whole trim range");

    // reset in the middle of the search
    @(negedge clk);
    ramp_and_release(0.20);
    repeat (SETTLE_EDGES + 4) @(posedge clk);
    #(PERIOD / 5);
    assert_reset("reset during the search");
    repeat (3) begin
      @(posedge clk);
      #1;
      check(trim == NOMINAL && done == 1'b0, "nominal code while reset is held");
    end
    untrimmed = -0.20;
    @(negedge clk);
    rst_n = 1'b1;
    check_search(-0.20, "search after a reset");

    // Clock stopped during the search. With +30% the MSB clears and the code
    // stops at the next trial, 01000.
    @(negedge clk);
    ramp_and_release(0.30);
    repeat (SETTLE_EDGES + 2) @(posedge clk);
    @(negedge clk);
    clock_enable = 1'b0;
    #(20 * PERIOD);
    check_known("clock stopped");
    check(trim == 5'b01000 && done == 1'b0, "trial code held with done low while stopped");
    #(PERIOD / 3);
    assert_reset("reset with the clock stopped");
    #(5 * PERIOD);
    check(trim == NOMINAL && done == 1'b0, "nominal code held without a clock");
    clock_enable = 1'b1;
    repeat (3) @(posedge clk);
    @(negedge clk);
    rst_n = 1'b1;
    check_search(0.30, "search after a stopped clock");

    // An unknown comparator keeps each bit and must not reach the code.
    @(negedge clk);
    ramp_and_release(0.0);
    cmp_unknown = 1'b1;
    repeat (DONE_EDGE) @(posedge clk);
    #1;
    check_known("unknown comparator");
    check(trim == 5'b11111 && done == 1'b1, "unknown comparator keeps every bit");
    cmp_unknown = 1'b0;
    repeat (3) @(posedge clk);
    #1;
    check(trim == 5'b11111 && done == 1'b1, "code held after an unknown comparator");

    // fresh calibration after that
    @(negedge clk);
    ramp_and_release(0.05);
    check_search(0.05, "final search");

    watching = 1'b0;
    $display("failures = %0d", failures);
    $display("unknowns = %0d", unknowns);
    $finish;
  end

  initial begin
    #(50_000_000);
    $fatal(1, "bench did not finish");
  end

endmodule
