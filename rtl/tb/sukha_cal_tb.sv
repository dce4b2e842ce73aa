`timescale 1ns / 1ns

// Self-checking bench for sukha_cal around a behavioural model of the stage and its current.
module sukha_cal_tb;

  localparam int PERIOD = 1000;
  localparam int RAMP_CYCLES = 10;
  localparam int REL_EDGE = 3;
  localparam int TOP_EDGE = 7;
  localparam int SEARCH_EDGE = 13;
  localparam int DONE_EDGE = 23;
  localparam int DONE_LIMIT = 40;
  localparam int CURRENT_SETTLE = 3;
  localparam int WATCH_EDGES = DONE_LIMIT - RAMP_CYCLES;
  localparam int WAKE_LIMIT = 12;
  localparam real UNMUTE_SLOPE = 2.0;
  localparam int LIVE_DELAY = 500;
  localparam int START_KNOWN_EDGES = 9;
  localparam int START_RELEASE_EDGES = 11;
  localparam int PULSE_SEARCH_EDGE = 8;
  localparam int PULSE_DONE_EDGE = 18;
  localparam real REFERENCE_MA = 1.015;
  localparam real ERROR_LOW = -0.39;
  localparam real ERROR_HIGH = 0.43;
  localparam real ERROR_STEP = 0.005;
  localparam logic [4:0] NOMINAL = 5'b01010;
  localparam int NO_CHECK = -1;

  logic       clk = 1'b0;
  logic       clock_enable = 1'b1;
  logic       rst_n = 1'b0;
  logic       en = 1'b1;
  logic       cmp = 1'b0;
  logic       live = 1'b0;
  logic       cmp_unknown = 1'b0;
  logic       watching = 1'b0;
  logic [4:0] trim;
  logic       done;
  logic       rel;
  logic [3:0] ramp;
  logic       unmute;
  real        untrimmed = 0.0;
  int         previous_steps = 0;
  realtime    en_rise_time = 0.0;
  realtime    unmute_rise_time = 0.0;
  realtime    unmute_fall_time = 0.0;
  realtime    rel_fall_time = 0.0;

  // second driver, from live high with rst_n low at time zero
  logic       start_rst_n = 1'b0;
  logic       start_cmp = 1'b0;
  logic       start_live = 1'b1;
  logic       start_watching = 1'b0;
  logic [4:0] start_trim;
  logic       start_done;
  logic       start_rel;
  logic [3:0] start_ramp;
  logic       start_unmute;
  int         start_previous_steps = 0;
  bit         start_finished = 1'b0;
  localparam real START_ERROR = 0.12;

  int failures = 0;
  int unknowns = 0;
  int sweep_runs = 0;

  sukha_cal dut (
      .clk   (clk),
      .rst_n (rst_n),
      .en    (en),
      .cmp   (cmp),
      .live  (live),
      .trim  (trim),
      .done  (done),
      .rel   (rel),
      .ramp  (ramp),
      .unmute(unmute)
  );

  sukha_cal dut_start (
      .clk   (clk),
      .rst_n (start_rst_n),
      .en    (1'b1),
      .cmp   (start_cmp),
      .live  (start_live),
      .trim  (start_trim),
      .done  (start_done),
      .rel   (start_rel),
      .ramp  (start_ramp),
      .unmute(start_unmute)
  );

  // clock, first rising edge at half a period
  always begin
    #(PERIOD / 2);
    if (clock_enable) clk = ~clk;
  end

  // analog side
  function automatic int steps_of(input logic release_bit, input logic [3:0] ramp_bits);
    return int'(release_bit) + int'(ramp_bits[3]) + int'(ramp_bits[2]) + int'(ramp_bits[1])
        + int'(ramp_bits[0]);
  endfunction

  function automatic real current_ma(input real error, input int code);
    return (1.0 + error) * (7.0 + 0.3 * code) / 10.0;
  endfunction

  // Share of the trimmed current at each ramp step, from the product law of the split DAC
  // at the nominal code. With rel low the DAC currents are off.
  function automatic real ramp_share(input logic release_bit, input logic [3:0] ramp_bits);
    case (release_bit ? steps_of(1'b1, ramp_bits) : 0)
      2: return 0.12;
      3: return 0.33;
      4: return 0.62;
      5: return 1.0;
      default: return 0.0;
    endcase
  endfunction

  always @(negedge clk) begin
    if (cmp_unknown || $isunknown(trim) || $isunknown(rel) || $isunknown(ramp)) cmp <= 1'bx;
    else cmp <= ramp_share(rel, ramp) * current_ma(untrimmed, int'(trim)) > REFERENCE_MA;
    if ($isunknown(start_trim) || $isunknown(start_rel) || $isunknown(start_ramp))
      start_cmp <= 1'bx;
    else
      start_cmp <= ramp_share(start_rel, start_ramp) * current_ma(START_ERROR, int'(start_trim))
          > REFERENCE_MA;
  end

  // live is rel delayed by the hold node. An unknown rel sits mid-level at the bridge, which
  // pulls hold down, so it reads as released.
  always @(rel) live <= #LIVE_DELAY (rel !== 1'b0);
  always @(start_rel) start_live <= #LIVE_DELAY (start_rel !== 1'b0);

  // edges of the outputs
  always @(posedge en) en_rise_time = $realtime;
  always @(posedge unmute) unmute_rise_time = $realtime;
  always @(negedge unmute) unmute_fall_time = $realtime;
  always @(negedge rel) rel_fall_time = $realtime;

  // Test each output on its own. Icarus 13 can report an unknown for a
  // concatenation of known outputs, here {trim, done} while reset is held.
  function automatic bit any_unknown(input logic [4:0] trim_bits, input logic done_bit,
                                     input logic release_bit, input logic [3:0] ramp_bits,
                                     input logic unmute_bit);
    return $isunknown(trim_bits) || $isunknown(done_bit) || $isunknown(release_bit)
        || $isunknown(ramp_bits) || $isunknown(unmute_bit);
  endfunction

  function automatic bit thermometer(input logic [3:0] ramp_bits);
    return ramp_bits == 4'b0000 || ramp_bits == 4'b0001 || ramp_bits == 4'b0011
        || ramp_bits == 4'b0111 || ramp_bits == 4'b1111;
  endfunction

  // unknowns and the order of release at every clock edge
  task automatic check_outputs(input string who, input logic [4:0] trim_bits, input logic done_bit,
                               input logic release_bit, input logic [3:0] ramp_bits,
                               input logic unmute_bit);
    string state;
    state = $sformatf("trim %b done %b rel %b ramp %b unmute %b", trim_bits, done_bit, release_bit,
                      ramp_bits, unmute_bit);
    if (any_unknown(trim_bits, done_bit, release_bit, ramp_bits, unmute_bit)) begin
      unknowns++;
      $display("UNKNOWN at %0t ns: %s, %s", $time, who, state);
    end else begin
      if (!thermometer(ramp_bits)) begin
        failures++;
        $display("FAIL at %0t ns: %s, ramp not a thermometer (%s)", $time, who, state);
      end
      if (ramp_bits != 4'b0000 && !release_bit) begin
        failures++;
        $display("FAIL at %0t ns: %s, ramp on with rel low (%s)", $time, who, state);
      end
      if (unmute_bit && ramp_bits != 4'b1111) begin
        failures++;
        $display("FAIL at %0t ns: %s, unmuted below the top step (%s)", $time, who, state);
      end
    end
  endtask

  always @(posedge clk or negedge clk) begin
    #1;
    if (watching) check_outputs("driver", trim, done, rel, ramp, unmute);
    if (start_watching)
      check_outputs("driver started live", start_trim, start_done, start_rel, start_ramp,
                    start_unmute);
  end

  // one step a cycle at most
  always @(posedge clk) begin
    int now;
    #1;
    if (watching && !any_unknown(trim, done, rel, ramp, unmute)) begin
      now = steps_of(rel, ramp);
      if (now - previous_steps > 1 || previous_steps - now > 1) begin
        failures++;
        $display("FAIL at %0t ns: driver, %0d steps after %0d", $time, now, previous_steps);
      end
      previous_steps = now;
    end
    if (start_watching && !any_unknown(start_trim, start_done, start_rel, start_ramp, start_unmute))
    begin
      now = steps_of(start_rel, start_ramp);
      if (now - start_previous_steps > 1 || start_previous_steps - now > 1) begin
        failures++;
        $display("FAIL at %0t ns: driver started live, %0d steps after %0d", $time, now,
                 start_previous_steps);
      end
      start_previous_steps = now;
    end
  end

  task automatic check(input bit condition, input string what);
    if (!condition) begin
      failures++;
      $display("FAIL at %0t ns: %s (trim %b done %b rel %b ramp %b unmute %b live %b)", $time, what,
               trim, done, rel, ramp, unmute, live);
    end
  endtask

  task automatic check_known(input string what);
    if (any_unknown(trim, done, rel, ramp, unmute)) begin
      unknowns++;
      $display("UNKNOWN at %0t ns: %s (trim %b done %b rel %b ramp %b unmute %b)", $time, what,
               trim, done, rel, ramp, unmute);
    end
  endtask

  task automatic next_edge();
    @(posedge clk);
    #1;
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

  function automatic real cycles_between(input realtime first, input realtime last);
    return (last - first) / PERIOD;
  endfunction

  // Steps and unmute edge by edge, one character an edge, with the code and done held
  // where they are given.
  task automatic follow(input string what, input string steps, input string unmuted,
                        input int code, input int calibrated);
    for (int index = 0; index < steps.len(); index++) begin
      next_edge();
      check(steps_of(rel, ramp) == int'(steps[index]) - 48,
            $sformatf("%s: %0d steps at edge %0d", what, int'(steps[index]) - 48, index + 1));
      check(unmute == (unmuted[index] == "1"),
            $sformatf("%s: unmute %s at edge %0d", what, unmuted[index], index + 1));
      if (code != NO_CHECK) check(int'(trim) == code, {what, ": code held"});
      if (calibrated != NO_CHECK) check(done == calibrated[0], {what, ": done held"});
    end
  endtask

  task automatic assert_reset(input string what);
    rst_n = 1'b0;
    #1;
    check_known(what);
    check(trim == NOMINAL && done == 1'b0, {what, ": nominal code at once"});
  endtask

  // Supply ramp with reset held, then release on the falling edge that ends it. A stage that
  // was live is muted and ramped down by the clock within the ramp.
  task automatic ramp_and_release(input real error, input logic enable, input string what);
    untrimmed = error;
    en = enable;
    assert_reset(what);
    repeat (RAMP_CYCLES) begin
      next_edge();
      check(trim == NOMINAL && done == 1'b0, {what, ": nominal code during the ramp"});
    end
    check(live == 1'b0 && rel == 1'b0 && ramp == 4'b0000 && unmute == 1'b0,
          {what, ": stage held before the release"});
    @(negedge clk);
    rst_n = 1'b1;
  endtask

  // Release, settling, five bits of two cycles each, and the code held after done. The
  // count starts at the release of rst_n or at en, on a falling edge.
  task automatic check_calibration(input real error, input string what, input bit power_up);
    logic [4:0] previous = NOMINAL;
    logic [4:0] final_code = 5'b00000;
    int done_at = 0;
    int top_at = 0;
    int rel_at = 0;
    int expected;
    real ideal;

    for (int edge_index = 1; edge_index <= WATCH_EDGES; edge_index++) begin
      next_edge();
      expected = edge_index < REL_EDGE ? 0 : edge_index - REL_EDGE + 1;
      if (expected > 5) expected = 5;
      check(steps_of(rel, ramp) == expected, {what, ": release one step a cycle"});
      if (rel_at == 0 && rel == 1'b1) rel_at = edge_index;
      if (top_at == 0 && ramp == 4'b1111) top_at = edge_index;

      if (edge_index < SEARCH_EDGE)
        check(trim == NOMINAL, {what, ": nominal code while settling"});
      if (edge_index >= SEARCH_EDGE && edge_index < DONE_EDGE) begin
        int bit_index = 4 - (edge_index - SEARCH_EDGE) / 2;
        if ((edge_index - SEARCH_EDGE) % 2 == 0) begin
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
      check(unmute === done, {what, ": unmute rises with done"});
      previous = trim;
    end

    check(top_at == TOP_EDGE, {what, ": top step on the seventh edge"});
    check(done_at == DONE_EDGE, {what, ": done on the twenty-third edge"});
    if (power_up && sweep_runs == 0)
      $display("power-up: rel at edge %0d, top step at %0d, done at %0d, settled by %0d of %0d",
               RAMP_CYCLES + rel_at, RAMP_CYCLES + top_at, RAMP_CYCLES + done_at,
               RAMP_CYCLES + done_at + CURRENT_SETTLE, DONE_LIMIT);
    if (power_up) begin
      check(RAMP_CYCLES + top_at <= DONE_LIMIT - CURRENT_SETTLE,
            {what, ": DAC ramped up within the cycle limit"});
      check(done_at != 0 && RAMP_CYCLES + done_at + CURRENT_SETTLE <= DONE_LIMIT,
            {what, ": done and the settled current within the cycle limit"});
    end

    expected = best_code(error);
    ideal = ideal_code(error);
    check(int'(final_code) == expected, {what, ": final code is the best reachable"});
    check(int'(final_code) >= ideal - 1.0 && int'(final_code) <= ideal + 1.0,
          {what, ": final code within one step of the ideal"});
    if (int'(final_code) != expected)
      $display("  untrimmed error %0.3f: code %0d, expected %0d", error, final_code, expected);
  endtask

  // live high with rst_n low at time zero, as from an operating point with both supplies up
  initial begin
    repeat (START_KNOWN_EDGES) @(posedge clk);
    #1;
    start_watching = 1'b1;
    check_outputs("driver started live", start_trim, start_done, start_rel, start_ramp,
                  start_unmute);
    if (start_rel !== 1'b0 || start_ramp !== 4'b0000 || start_unmute !== 1'b0
        || start_trim !== NOMINAL || start_done !== 1'b0) begin
      failures++;
      $display("FAIL at %0t ns: driver started live, not held after %0d edges", $time,
               START_KNOWN_EDGES);
    end
    #(LIVE_DELAY);
    if (start_live !== 1'b0) begin
      failures++;
      $display("FAIL at %0t ns: driver started live, live still high", $time);
    end

    repeat (START_RELEASE_EDGES - START_KNOWN_EDGES) @(posedge clk);
    @(negedge clk);
    start_rst_n = 1'b1;
    repeat (DONE_EDGE) @(posedge clk);
    #1;
    if (start_done !== 1'b1 || start_unmute !== 1'b1 || int'(start_trim) != best_code(START_ERROR))
    begin
      failures++;
      $display("FAIL at %0t ns: driver started live, no calibration (trim %b done %b)", $time,
               start_trim, start_done);
    end
    start_finished = 1'b1;
  end

  initial begin
    logic [4:0] held;
    logic [4:0] snapshot_trim;
    logic [3:0] snapshot_ramp;
    logic snapshot_rel;
    logic snapshot_unmute;
    real wake_cycles;
    real sleep_cycles;

    #1;
    check_known("time zero");
    check(trim == NOMINAL && done == 1'b0, "nominal code from time zero");
    check(rel == 1'b0 && ramp == 4'b0000 && unmute == 1'b0, "stage held from time zero");
    watching = 1'b1;

    // trim range sweep, en high from power-up, the first ramp starting at time zero
    for (real error = ERROR_LOW; error <= ERROR_HIGH + ERROR_STEP / 2; error += ERROR_STEP) begin
      if (sweep_runs > 0) @(negedge clk);
      ramp_and_release(error, 1'b1, "sweep");
      check_calibration(error, "sweep", 1'b1);
      sweep_runs++;
    end
    check(sweep_runs == 165, "sweep covers the whole trim range");

    // reset in the middle of the search
    @(negedge clk);
    ramp_and_release(0.20, 1'b1, "search before a reset");
    repeat (SEARCH_EDGE + 4) @(posedge clk);
    #(PERIOD / 5);
    assert_reset("reset during the search");
    follow("reset during the search", "5543210000", "0000000000", NOMINAL, 0);
    @(negedge clk);
    ramp_and_release(-0.20, 1'b1, "reset during the search");
    check_calibration(-0.20, "search after a reset", 1'b1);

    // Clock stopped during the search. With +30% the MSB clears and the code
    // stops at the next trial, 01000. Without a clock the stage stays released.
    @(negedge clk);
    ramp_and_release(0.30, 1'b1, "search before a stopped clock");
    repeat (SEARCH_EDGE + 2) @(posedge clk);
    @(negedge clk);
    clock_enable = 1'b0;
    #(20 * PERIOD);
    check_known("clock stopped");
    check(trim == 5'b01000 && done == 1'b0, "trial code held with done low while stopped");
    check(rel == 1'b1 && ramp == 4'b1111 && unmute == 1'b0, "stage held muted while stopped");
    #(PERIOD / 3);
    assert_reset("reset with the clock stopped");
    #(5 * PERIOD);
    check_known("reset with the clock stopped");
    check(trim == NOMINAL && done == 1'b0, "nominal code held without a clock");
    check(rel == 1'b1 && ramp == 4'b1111 && unmute == 1'b0, "stage waits for the clock");
    clock_enable = 1'b1;
    ramp_and_release(0.30, 1'b1, "reset after a stopped clock");
    check_calibration(0.30, "search after a stopped clock", 1'b1);

    // An unknown comparator keeps each bit and must not reach the code.
    @(negedge clk);
    ramp_and_release(0.0, 1'b1, "unknown comparator");
    cmp_unknown = 1'b1;
    repeat (DONE_EDGE) @(posedge clk);
    #1;
    check_known("unknown comparator");
    check(trim == 5'b11111 && done == 1'b1 && unmute == 1'b1, "unknown comparator keeps every bit");
    cmp_unknown = 1'b0;
    repeat (3) @(posedge clk);
    #1;
    check(trim == 5'b11111 && done == 1'b1, "code held after an unknown comparator");

    // en low at power-up: standby, then a calibration from en
    @(negedge clk);
    ramp_and_release(0.10, 1'b0, "en low at power-up");
    follow("standby after power-up", "000000000000000", "000000000000000", NOMINAL, 0);
    check(live == 1'b0, "stage held in standby");
    @(negedge clk);
    en = 1'b1;
    check_calibration(0.10, "calibration from en", 1'b0);
    held = trim;

    // sleep in operation, then a calibrated wake with en just after an edge
    @(negedge clk);
    en = 1'b0;
    follow("sleep", "55555432100", "11000000000", held, 1);
    check(live == 1'b0, "stage held after the sleep");
    sleep_cycles = cycles_between(unmute_fall_time, rel_fall_time);
    $display("sleep: unmute to rel %0.2f cycles", sleep_cycles);
    check(sleep_cycles >= 5.0, "sleep: rel falls at least five cycles after unmute");
    follow("standby", "00000", "00000", held, 1);
    @(posedge clk);
    #1;
    en = 1'b1;
    follow("calibrated wake", "0012345555", "0000000111", held, 1);
    wake_cycles = cycles_between(en_rise_time, unmute_rise_time);
    $display("wake: en to unmute %0.2f cycles, %0.2f with the unmute edge", wake_cycles,
             wake_cycles + UNMUTE_SLOPE);
    check(wake_cycles + UNMUTE_SLOPE <= WAKE_LIMIT, "wake within twelve cycles");

    // en toggled in the middle of a sleep reverses step by step
    @(negedge clk);
    en = 1'b0;
    follow("sleep before a toggle", "5555543", "1100000", held, 1);
    @(negedge clk);
    en = 1'b1;
    follow("wake in the middle of a sleep", "2123455", "0000001", held, 1);

    // and in the middle of a wake
    @(negedge clk);
    en = 1'b0;
    follow("sleep after a toggle", "55555432100", "11000000000", held, 1);
    @(negedge clk);
    en = 1'b1;
    follow("wake before a toggle", "0012", "0000", held, 1);
    @(negedge clk);
    en = 1'b0;
    follow("sleep in the middle of a wake", "3432", "0000", held, 1);
    @(negedge clk);
    en = 1'b1;
    follow("wake in the middle of a sleep", "10123455", "00000001", held, 1);

    // clock stopped in the middle of a sleep
    @(negedge clk);
    en = 1'b0;
    follow("sleep before a stopped clock", "555554", "110000", held, 1);
    @(negedge clk);
    clock_enable = 1'b0;
    snapshot_trim = trim;
    snapshot_rel = rel;
    snapshot_ramp = ramp;
    snapshot_unmute = unmute;
    repeat (20) begin
      #(PERIOD);
      check_known("sleep with the clock stopped");
      check(trim == snapshot_trim && rel == snapshot_rel && ramp == snapshot_ramp
            && unmute == snapshot_unmute && done == 1'b1,
            "outputs held while the clock is stopped");
    end
    check(live == 1'b1, "stage live while the clock is stopped");
    clock_enable = 1'b1;
    follow("sleep after the clock returns", "3210", "0000", held, 1);
    next_edge();
    check(live == 1'b0, "stage held after the clock returns");
    @(negedge clk);
    en = 1'b1;
    follow("wake after a stopped clock", "00123455", "00000001", held, 1);

    // en falling during the search abandons it at the nominal code
    @(negedge clk);
    ramp_and_release(-0.15, 1'b1, "search before en falls");
    repeat (SEARCH_EDGE + 2) @(posedge clk);
    @(negedge clk);
    en = 1'b0;
    follow("en falling during the search", "55", "00", NO_CHECK, 0);
    follow("search abandoned", "43210000", "00000000", NOMINAL, 0);
    check(live == 1'b0, "stage held after an abandoned search");
    @(negedge clk);
    en = 1'b1;
    check_calibration(-0.15, "calibration after an abandoned search", 1'b0);

    // reset during operation: the code at once, the stage by the clock
    @(negedge clk);
    #(PERIOD / 5);
    rst_n = 1'b0;
    #1;
    check_known("reset during operation");
    check(trim == NOMINAL && done == 1'b0, "reset during operation: nominal code at once");
    check(rel == 1'b1 && ramp == 4'b1111 && unmute == 1'b1,
          "reset during operation: stage live until the clock");
    follow("reset during operation", "5554321000", "0000000000", NOMINAL, 0);
    check(live == 1'b0, "stage held after a reset during operation");
    sleep_cycles = cycles_between(unmute_fall_time, rel_fall_time);
    $display("reset during operation: unmute to rel %0.2f cycles", sleep_cycles);
    check(sleep_cycles >= 5.0, "reset during operation: rel at least five cycles after unmute");
    untrimmed = 0.25;
    @(negedge clk);
    rst_n = 1'b1;
    check_calibration(0.25, "calibration after a reset during operation", 1'b1);

    // A reset pulse between two edges clears the code and done, and the mode synchroniser
    // misses it. The stage stays released and the search runs again, muted.
    @(negedge clk);
    #(PERIOD / 10);
    untrimmed = -0.30;
    rst_n = 1'b0;
    #(PERIOD / 5);
    check_known("short reset");
    check(trim == NOMINAL && done == 1'b0, "short reset: nominal code at once");
    rst_n = 1'b1;
    for (int edge_index = 1; edge_index <= PULSE_DONE_EDGE + 2; edge_index++) begin
      next_edge();
      check(rel == 1'b1 && ramp == 4'b1111, "short reset: stage stays released");
      check(unmute == (edge_index >= PULSE_DONE_EDGE), "short reset: muted until done");
      check(done == (edge_index >= PULSE_DONE_EDGE), "short reset: done after the search");
      if (edge_index < PULSE_SEARCH_EDGE)
        check(trim == NOMINAL, "short reset: nominal code settles");
      if (edge_index == PULSE_SEARCH_EDGE) check(trim == 5'b10000, "short reset: search starts");
    end
    check(int'(trim) == best_code(-0.30), "short reset: best code for the new error");

    // final search
    @(negedge clk);
    ramp_and_release(0.05, 1'b1, "final search");
    check_calibration(0.05, "final search", 1'b1);

    check(start_finished, "driver started live has finished");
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
