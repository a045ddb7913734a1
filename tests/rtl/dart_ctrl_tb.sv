// Dart-Stretch conversion control bench
`timescale 1ns / 1ps

module dart_ctrl_tb;

  // Timing
  localparam realtime PERIOD = 6.25;
  localparam realtime HALF = PERIOD / 2;
  localparam realtime STEP = 0.001;               // one precision step
  localparam realtime TOLERANCE = 0.0005;
  localparam realtime CAPTURE_WIDTH = 1.0;
  localparam int RESET_CYCLES = 4;
  localparam int RECOVERY_CYCLES = 24;
  localparam real DONE_LIMIT_CYCLES = 62.5;
  localparam real STRETCH = 32.0;

  // Comparator models
  localparam int RAMP = 0;   // ideal dual-slope ramp integrated from DIS and CHG
  localparam int EDGE = 1;   // flips above at a chosen compare edge
  localparam int LOW = 2;    // stuck below
  localparam int HIGH = 3;   // stuck above
  localparam int NONE = -1;

  // Device under test
  logic clk = 1'b0;
  logic capture = 1'b0;
  logic rst_n = 1'b0;
  logic cmp = 1'b0;
  logic dis, chg, rst_off, ovf, unf, done, miss, stop;
  logic rst;
  assign rst = ~rst_off;
  logic [5:0] code;

  dart_ctrl dut (
      .clk(clk), .capture(capture), .rst_n(rst_n), .cmp(cmp),
      .dis(dis), .chg(chg), .rst_off(rst_off),
      .code(code), .ovf(ovf), .unf(unf), .done(done), .miss(miss), .stop(stop)
  );

  // Clock
  // Rising edges at odd multiples of HALF, falling edges at multiples of PERIOD.
  always #(HALF) clk = ~clk;

  // Capture pulse
  always @(posedge capture) capture <= #(CAPTURE_WIDTH) 1'b0;

  // Failures
  int failures = 0;
  int unknown_outputs = 0;
  int conversions = 0;
  int messages = 0;
  string label = "";

  task automatic fail(input string text);
    failures++;
    messages++;
    if (messages <= 60) $display("FAIL %0.3f ns [%s] %s", $realtime, label, text);
    if (messages == 60) $display("(further failure messages suppressed)");
  endtask

  task automatic expect_bit(input string name, input logic value, input logic wanted);
    if (value !== wanted) fail($sformatf("%s is %b, expected %b", name, value, wanted));
  endtask

  task automatic expect_int(input string name, input int value, input int wanted);
    if (value != wanted) fail($sformatf("%s is %0d, expected %0d", name, value, wanted));
  endtask

  task automatic expect_time(input string name, input realtime value, input realtime wanted);
    if (value < wanted - TOLERANCE || value > wanted + TOLERANCE)
      fail($sformatf("%s at %0.3f ns, expected %0.3f ns", name, value, wanted));
  endtask

  function automatic int unknown_bits();
    logic [13:0] outputs;
    outputs = {dis, chg, rst, code, ovf, unf, done, miss, stop};
    unknown_bits = 0;
    for (int i = 0; i < 14; i++) if (outputs[i] !== 1'b0 && outputs[i] !== 1'b1) unknown_bits++;
  endfunction

  // Unknown outputs after a reset
  task automatic count_unknown(input string where);
    int bits;
    bits = unknown_bits();
    if (bits > 0) $display("UNKNOWN %0.3f ns [%s] %0d output bits x or z %s", $realtime, label, bits, where);
    unknown_outputs += bits;
  endtask

  // Edge log
  int dis_rises, dis_falls, chg_rises, chg_falls, rst_rises, rst_falls;
  int done_rises, done_falls, stop_rises, stop_falls, miss_rises, miss_falls, stop_seen;
  realtime dis_rise_at, dis_fall_at, chg_rise_at, chg_fall_at, rst_rise_at, rst_fall_at;
  realtime done_rise_at, done_fall_at, stop_rise_at, stop_fall_at, stop_seen_at;

  always @(posedge dis) begin dis_rises++; dis_rise_at = $realtime; end
  always @(negedge dis) begin dis_falls++; dis_fall_at = $realtime; end
  always @(posedge chg) begin chg_rises++; chg_rise_at = $realtime; end
  always @(negedge chg) begin chg_falls++; chg_fall_at = $realtime; end
  always @(posedge rst) begin rst_rises++; rst_rise_at = $realtime; end
  always @(negedge rst) begin rst_falls++; rst_fall_at = $realtime; end
  always @(posedge done) begin done_rises++; done_rise_at = $realtime; end
  always @(negedge done) begin done_falls++; done_fall_at = $realtime; end
  always @(posedge stop) begin stop_rises++; stop_rise_at = $realtime; end
  always @(negedge stop) begin stop_falls++; stop_fall_at = $realtime; end
  always @(posedge miss) miss_rises++;
  always @(negedge miss) miss_falls++;

  // Timer model
  // A timer flop reads STOP before this edge's updates, as a real flop would.
  always @(posedge clk) if (stop === 1'b1) begin
    stop_seen++;
    stop_seen_at = $realtime;
  end

  task automatic clear_log();
    dis_rises = 0; dis_falls = 0; chg_rises = 0; chg_falls = 0; rst_rises = 0; rst_falls = 0;
    done_rises = 0; done_falls = 0; stop_rises = 0; stop_falls = 0; miss_rises = 0; miss_falls = 0;
    stop_seen = 0;
  endtask

  task automatic expect_quiet(input string where);
    if (dis_rises + dis_falls + chg_rises + chg_falls + rst_rises + rst_falls + done_rises
        + done_falls + stop_rises + stop_falls + stop_seen != 0)
      fail($sformatf("outputs moved %s", where));
  endtask

  // Overlap
  always @(dis, chg, rst) begin
    #(STEP);
    if (dis === 1'b1 && chg === 1'b1) fail("dis and chg on together");
    if (dis === 1'b1 && rst === 1'b1) fail("dis and rst on together");
    if (chg === 1'b1 && rst === 1'b1) fail("chg and rst on together");
  end

  // Flags hold between stops
  always @(code, ovf, unf) begin : flags_hold
    realtime at;
    logic reset_low;
    at = $realtime;
    reset_low = (rst_n !== 1'b1);
    #(STEP);
    if (!reset_low && (at < rst_rise_at - TOLERANCE || at > rst_rise_at + TOLERANCE))
      fail("code or flags changed outside a stop");
  end

  // Comparator
  int model = LOW;
  int flip_edge = 1;
  realtime e0_expected = 0.0;
  realtime compare_delay = 2.8;
  real charge = 0.0;
  real rate = 0.0;
  realtime charge_at = 0.0;

  // Ramp, in units of recharge time: DIS takes it down 32 times faster than CHG brings it up
  always @(dis, chg, rst) begin
    charge = charge + rate * ($realtime - charge_at);
    charge_at = $realtime;
    rate = 0.0;
    if (dis === 1'b1) rate = rate - STRETCH;
    if (chg === 1'b1) rate = rate + 1.0;
    if (rst === 1'b1) charge = 0.0;
  end

  // Compare on each rising edge; undecided (x) while RAMP is held at VSTART
  always @(posedge clk) begin : compare
    real level;
    real index;
    logic decision;
    level = charge + rate * ($realtime - charge_at);
    index = $floor(($realtime - e0_expected) / PERIOD + 0.5);
    case (model)
      RAMP:    decision = (rst === 1'b1) ? 1'bx : (level > 0.0);
      EDGE:    decision = (rst === 1'b1) ? 1'bx : (index >= flip_edge);
      HIGH:    decision = 1'b1;
      default: decision = 1'b0;
    endcase
    cmp <= #(compare_delay) decision;
  end

  // E0 after a capture
  // The first falling edge strictly after the capture, then the next rising edge.
  function automatic realtime edge_zero(input realtime at);
    edge_zero = ($floor((at + TOLERANCE) / PERIOD) + 1.0) * PERIOD + HALF;
  endfunction

  // Stopping edge for a first compare edge found above
  function automatic realtime stop_edge(input realtime e0, input int first_above);
    stop_edge = e0 + ((first_above <= 56) ? first_above + 1 : 57) * PERIOD;
  endfunction

  function automatic real magnitude(input real value);
    magnitude = (value < 0.0) ? -value : value;
  endfunction

  // Results
  real worst_rounding = 0.0;
  real longest_done_cycles = 0.0;
  int codes_seen[64];
  int last_code = -1;
  int monotonic_breaks = 0;

  task automatic wait_done(input realtime deadline);
    while (done !== 1'b1 && $realtime < deadline) @(posedge done or negedge clk);
    #(STEP);
    if (done !== 1'b1) fail("DONE did not rise in time");
  endtask

  // One conversion
  // anchor 0: capture at phase after the next falling edge; anchor 1: at phase after now.
  // extra: further captures, relative to the first, which must be missed.
  task automatic convert(input int anchor, input realtime phase, input int comparator, input int flip,
                         input realtime extra_first, input realtime extra_second);
    realtime t_capture, e0, dt, stop_at, done_at;
    int first_above, code_wanted, misses;
    logic ovf_wanted, unf_wanted, miss_before;
    real exact, cycles;

    // Idle
    if (done !== 1'b1) fail("not idle before a capture");
    expect_quiet("while idle");
    expect_bit("rst", rst, 1'b1);
    expect_bit("dis", dis, 1'b0);
    expect_bit("chg", chg, 1'b0);
    if (anchor == 0) @(negedge clk);
    if (phase > 0.0) #(phase);
    t_capture = $realtime;
    e0 = edge_zero(t_capture);
    dt = e0 - t_capture;
    model = comparator;
    flip_edge = flip;
    e0_expected = e0;
    miss_before = miss;
    clear_log();

    // Expected result
    case (comparator)
      RAMP:    first_above = $rtoi($floor(STRETCH * dt / PERIOD + 0.5)) + 1;
      EDGE:    first_above = flip;
      HIGH:    first_above = 1;
      default: first_above = 999;
    endcase
    stop_at = stop_edge(e0, first_above);
    done_at = stop_at + RESET_CYCLES * PERIOD;
    code_wanted = (first_above <= 56) ? first_above - 1 : 56;
    ovf_wanted = (first_above > 56);
    unf_wanted = (first_above <= 7);

    // Capture
    capture = 1'b1;
    #(STEP);
    expect_bit("dis at capture", dis, 1'b1);
    expect_bit("rst at capture", rst, 1'b0);
    expect_bit("done at capture", done, 1'b0);
    expect_bit("chg at capture", chg, 1'b0);
    expect_bit("miss at capture", miss, 1'b0);

    // Captures while busy
    misses = 0;
    if (extra_first > 0.0) begin
      #(t_capture + extra_first - $realtime);
      capture = 1'b1;
      misses++;
      #(STEP);
      expect_bit("miss after a busy capture", miss, 1'b1);
    end
    if (extra_second > 0.0) begin
      #(t_capture + extra_second - $realtime);
      capture = 1'b1;
      misses++;
      #(STEP);
      expect_bit("miss after a busy capture", miss, 1'b1);
    end

    wait_done(t_capture + 80 * PERIOD);

    // Sequence
    expect_int("dis rises", dis_rises, 1);
    expect_int("dis falls", dis_falls, 1);
    expect_time("dis rise", dis_rise_at, t_capture);
    expect_time("dis fall (E0)", dis_fall_at, e0);
    expect_int("stop rises", stop_rises, 1);
    expect_int("stop falls", stop_falls, 1);
    expect_time("stop rise", stop_rise_at, e0);
    expect_time("stop fall", stop_fall_at, e0 + PERIOD);
    expect_int("timer edges seeing stop", stop_seen, 1);
    expect_time("timer edge seeing stop", stop_seen_at, e0 + PERIOD);
    expect_int("chg rises", chg_rises, 1);
    expect_int("chg falls", chg_falls, 1);
    expect_time("chg rise", chg_rise_at, e0 + HALF);
    expect_time("chg fall", chg_fall_at, stop_at);
    expect_int("rst falls", rst_falls, 1);
    expect_int("rst rises", rst_rises, 1);
    expect_time("rst fall", rst_fall_at, t_capture);
    expect_time("rst rise", rst_rise_at, stop_at);
    expect_int("done falls", done_falls, 1);
    expect_int("done rises", done_rises, 1);
    expect_time("done fall", done_fall_at, t_capture);
    expect_time("done rise", done_rise_at, done_at);

    // Result
    expect_int("code", code, code_wanted);
    expect_bit("ovf", ovf, ovf_wanted);
    expect_bit("unf", unf, unf_wanted);
    expect_bit("miss", miss, misses > 0);
    expect_int("miss rises", miss_rises, misses > 0);
    expect_int("miss falls", miss_falls, miss_before === 1'b1);
    if (unknown_bits() != 0) fail("unknown output after a conversion");

    // Interval and rounding
    cycles = (done_rise_at - t_capture) / PERIOD;
    if (cycles > longest_done_cycles) longest_done_cycles = cycles;
    if (cycles > DONE_LIMIT_CYCLES + 1e-6) fail($sformatf("DONE %0.3f cycles after capture", cycles));
    if (comparator == RAMP) begin
      exact = STRETCH * dt / PERIOD;
      if (magnitude(code - exact) > worst_rounding) worst_rounding = magnitude(code - exact);
      if (magnitude(code - exact) > 0.5) fail($sformatf("code %0d for 32 dt/T = %0.4f", code, exact));
      codes_seen[code]++;
      if (last_code >= 0 && code > last_code) monotonic_breaks++;
      last_code = code;
    end
    conversions++;
    clear_log();
  endtask

  // Start a conversion and return at once
  task automatic launch(input realtime phase, input int comparator, input int flip);
    wait (done === 1'b1);
    @(negedge clk);
    #(phase);
    model = comparator;
    flip_edge = flip;
    e0_expected = edge_zero($realtime);
    capture = 1'b1;
  endtask

  // Reset pulse, from now
  // Checks the outputs at once, while low and through a recovery of 24 rising edges.
  task automatic reset_pulse(input realtime width, input realtime late_capture);
    realtime released;
    int edges;
    clear_log();
    rst_n = 1'b0;
    #(STEP);
    // Outputs only move towards their reset values, with no pulse on the way
    expect_int("dis rises at reset", dis_rises, 0);
    expect_int("chg rises at reset", chg_rises, 0);
    expect_int("rst falls at reset", rst_falls, 0);
    expect_int("done rises at reset", done_rises, 0);
    expect_int("stop rises at reset", stop_rises, 0);
    expect_bit("dis in reset", dis, 1'b0);
    expect_bit("chg in reset", chg, 1'b0);
    expect_bit("rst in reset", rst, 1'b1);
    expect_bit("done in reset", done, 1'b0);
    expect_bit("stop in reset", stop, 1'b0);
    expect_int("code in reset", code, 0);
    expect_bit("ovf in reset", ovf, 1'b0);
    expect_bit("unf in reset", unf, 1'b0);
    expect_bit("miss in reset", miss, 1'b0);
    count_unknown("at reset");
    clear_log();
    #(width - STEP);
    expect_quiet("while RST_N is low");
    expect_bit("done while RST_N is low", done, 1'b0);
    rst_n = 1'b1;
    released = $realtime;
    count_unknown("at release");
    edges = 0;
    while (done !== 1'b1 && edges < 40) begin
      @(posedge clk);
      edges++;
      if (edges == 2 && late_capture > 0.0) begin
        // A capture two cycles after the release
        #(late_capture);
        capture = 1'b1;
        #(STEP);
        expect_bit("miss after a capture in recovery", miss, 1'b1);
        expect_bit("dis after a capture in recovery", dis, 1'b0);
        expect_bit("rst after a capture in recovery", rst, 1'b1);
      end
      #(STEP);
    end
    expect_int("rising edges from release to DONE", edges, RECOVERY_CYCLES);
    expect_int("dis rises in recovery", dis_rises, 0);
    expect_int("chg rises in recovery", chg_rises, 0);
    expect_int("rst falls in recovery", rst_falls, 0);
    expect_int("stop rises in recovery", stop_rises, 0);
    expect_bit("rst in idle", rst, 1'b1);
    expect_bit("miss after recovery", miss, late_capture > 0.0);
    count_unknown("after recovery");
    clear_log();
  endtask

  // Cases
  task automatic case_power_up();
    label = "power_up";
    rst_n = 1'b0;
    #(STEP);
    // DIS, CHG, RST and DONE follow RST_N alone
    expect_bit("dis at power-up", dis, 1'b0);
    expect_bit("chg at power-up", chg, 1'b0);
    expect_bit("rst at power-up", rst, 1'b1);
    expect_bit("done at power-up", done, 1'b0);
    #(2 * PERIOD + 1.0);
    count_unknown("two cycles into power-up");
    clear_log();
    #(7.3);
    reset_pulse(STEP, 0.0);
    $display("case power_up: failures %0d, unknown outputs %0d", failures, unknown_outputs);
  endtask

  // One count per edge
  task automatic case_edges();
    realtime phases[12] = '{0.0, 0.001, 0.002, 0.010, 0.100, 1.0, 3.125, 5.25, 6.15, 6.24, 6.248, 6.249};
    int flips[13] = '{1, 2, 3, 7, 8, 9, 16, 32, 47, 48, 55, 56, 57};
    int start = conversions;
    label = "edges";
    foreach (flips[f]) begin
      foreach (phases[p]) convert(0, phases[p], EDGE, flips[f], NONE, NONE);
      $display("case edges: compare edge E%0d flips, %0d captures around a falling edge, failures %0d",
               flips[f], 12, failures);
    end
    $display("case edges: %0d conversions, failures %0d", conversions - start, failures);
  endtask

  // Half-LSB offset: code = round(32 dt / T)
  task automatic case_rounding();
    realtime delays[3] = '{2.8, 0.2, 3.0};
    realtime steps[3] = '{0.007, 0.031, 0.031};
    int start = conversions;
    int missing = 0;
    label = "rounding";
    foreach (codes_seen[c]) codes_seen[c] = 0;
    foreach (delays[d]) begin
      compare_delay = delays[d];
      last_code = -1;
      for (realtime phase = 0.0; phase < PERIOD - STEP / 2; phase += steps[d])
        convert(0, phase, RAMP, 0, NONE, NONE);
      $display("case rounding: comparator delay %0.1f ns swept, failures %0d", delays[d], failures);
    end
    compare_delay = 2.8;
    for (int c = 16; c <= 48; c++) if (codes_seen[c] == 0) missing++;
    if (missing > 0) fail($sformatf("%0d codes of 16 to 48 never produced", missing));
    if (monotonic_breaks > 0) fail($sformatf("code rose %0d times as the interval shrank", monotonic_breaks));
    $display("case rounding: %0d conversions, largest |code - 32 dt/T| %0.4f LSB, failures %0d",
             conversions - start, worst_rounding, failures);
  endtask

  // Overflow
  task automatic case_overflow();
    realtime phases[5] = '{0.0, 0.001, 3.125, 6.0, 6.249};
    label = "overflow";
    longest_done_cycles = 0.0;
    foreach (phases[p]) convert(0, phases[p], LOW, 0, NONE, NONE);
    convert(0, 0.5, EDGE, 57, NONE, NONE);
    convert(0, 0.5, EDGE, 56, NONE, NONE);
    $display("case overflow: DONE %0.3f cycles after CAPTURE at most (limit %0.1f), failures %0d",
             longest_done_cycles, DONE_LIMIT_CYCLES, failures);
  endtask

  // Comparator stuck above
  task automatic case_stuck_high();
    realtime phases[3] = '{0.0, 3.1, 6.249};
    label = "stuck_high";
    foreach (phases[p]) convert(0, phases[p], HIGH, 0, NONE, NONE);
    $display("case stuck_high: failures %0d", failures);
  endtask

  // Captures while busy
  task automatic case_miss();
    realtime e0, stop_at, done_at, t_capture;
    label = "miss";
    // Before E0, during the count, then the next capture clears MISS
    convert(0, 0.5, EDGE, 20, 3.0, edge_zero(0.5) - 0.5 + 10.3 * PERIOD);
    convert(0, 2.0, RAMP, 0, NONE, NONE);
    // In the reset cycles, and a cycle before DONE (armed released, DONE still low)
    stop_at = stop_edge(PERIOD + HALF, 12) - 0.7;
    convert(0, 0.7, EDGE, 12, stop_at + 1.5 * PERIOD, stop_at + 3 * PERIOD + 1.0);
    // One step before DONE rises, then one step after it
    done_at = stop_edge(PERIOD + HALF, 30) - 1.1 + RESET_CYCLES * PERIOD;
    convert(0, 1.1, EDGE, 30, done_at - STEP, NONE);
    convert(0, 2.0, RAMP, 0, NONE, NONE);
    convert(0, 1.1, EDGE, 30, NONE, NONE);
    convert(1, STEP, EDGE, 25, NONE, NONE);
    // On the very edge at which DONE rises: either taken or missed, never half of each
    launch(0.4, EDGE, 20);
    t_capture = $realtime;
    done_at = stop_edge(edge_zero(t_capture), 20) + RESET_CYCLES * PERIOD;
    #(done_at - $realtime);
    e0_expected = edge_zero($realtime);
    capture = 1'b1;
    #(STEP);
    if (miss === 1'b1 && dis === 1'b0 && rst === 1'b1 && done === 1'b1)
      $display("case miss: a capture on the edge that raises DONE was missed");
    else if (miss === 1'b0 && dis === 1'b1 && rst === 1'b0 && done === 1'b0) begin
      $display("case miss: a capture on the edge that raises DONE was taken");
      wait_done($realtime + 80 * PERIOD);
      expect_int("code after an edge capture", code, 19);
    end else fail("a capture on the edge that raises DONE was half taken");
    #(STEP);
    clear_log();
    convert(0, 3.0, RAMP, 0, NONE, NONE);
    $display("case miss: failures %0d", failures);
  endtask

  // RST_N in every state
  task automatic case_reset();
    realtime e0;
    label = "reset";
    // Idle
    wait (done === 1'b1);
    @(posedge clk);
    #(1.3);
    reset_pulse(2.3 * PERIOD, 0.0);
    convert(0, 1.0, RAMP, 0, NONE, NONE);
    $display("case reset: idle, failures %0d", failures);
    // Armed, before E0, with a capture two cycles after the release
    launch(0.2, EDGE, 20);
    #(2.0);
    reset_pulse(1.7 * PERIOD, 1.0);
    convert(0, 1.0, RAMP, 0, NONE, NONE);
    $display("case reset: armed, failures %0d", failures);
    // Between E0 and the start of the recharge
    launch(0.2, EDGE, 20);
    #(e0_expected + 1.0 - $realtime);
    reset_pulse(0.4, 0.0);
    convert(0, 4.0, RAMP, 0, NONE, NONE);
    $display("case reset: before the recharge, failures %0d", failures);
    // Recharging, between edges and on a rising edge
    launch(0.2, EDGE, 30);
    #(e0_expected + 10 * PERIOD + 1.9 - $realtime);
    reset_pulse(3.0 * PERIOD, 0.0);
    convert(0, 4.0, RAMP, 0, NONE, NONE);
    launch(0.2, EDGE, 30);
    #(e0_expected + 12 * PERIOD - $realtime);
    reset_pulse(PERIOD, 0.0);
    convert(0, 4.0, RAMP, 0, NONE, NONE);
    $display("case reset: recharging, failures %0d", failures);
    // Reset cycles after a stop, and the cycle before DONE
    launch(0.2, EDGE, 18);
    e0 = e0_expected;
    #(stop_edge(e0, 18) + 1.5 * PERIOD - $realtime);
    reset_pulse(0.6, 0.0);
    launch(0.2, EDGE, 18);
    e0 = e0_expected;
    #(stop_edge(e0, 18) + 3 * PERIOD + 1.0 - $realtime);
    reset_pulse(0.6, 0.0);
    convert(0, 4.0, RAMP, 0, NONE, NONE);
    $display("case reset: reset cycles, failures %0d", failures);
    // During a recovery: the 24 cycles start again
    rst_n = 1'b0;
    #(PERIOD);
    rst_n = 1'b1;
    repeat (10) @(posedge clk);
    #(2.2);
    reset_pulse(PERIOD, 1.0);
    convert(0, 4.0, RAMP, 0, NONE, NONE);
    $display("case reset: recovery, failures %0d", failures);
    // A capture while RST_N is low is neither converted nor flagged
    rst_n = 1'b0;
    #(PERIOD + 0.3);
    capture = 1'b1;
    #(STEP);
    expect_bit("dis after a capture in reset", dis, 1'b0);
    expect_bit("miss after a capture in reset", miss, 1'b0);
    #(PERIOD);
    reset_pulse(PERIOD, 0.0);
    convert(0, 4.0, RAMP, 0, NONE, NONE);
    $display("case reset: capture in reset, failures %0d", failures);
  endtask

  // Run
  initial begin
    string selected;
    if (!$value$plusargs("case=%s", selected)) selected = "all";
    $display("dart_ctrl bench: case %s", selected);
    case_power_up();
    if (selected == "all" || selected == "edges") case_edges();
    if (selected == "all" || selected == "rounding") case_rounding();
    if (selected == "all" || selected == "overflow") case_overflow();
    if (selected == "all" || selected == "stuck_high") case_stuck_high();
    if (selected == "all" || selected == "miss") case_miss();
    if (selected == "all" || selected == "reset") case_reset();
    #(10 * PERIOD);
    $display("dart_ctrl bench: %0d conversions checked", conversions);
    $display("failures = %0d", failures);
    $display("unknown_outputs = %0d", unknown_outputs);
    $finish_and_return((failures != 0 || unknown_outputs != 0) ? 1 : 0);
  end

  // Watchdog
  initial begin
    #(5_000_000.0);
    fail("watchdog");
    $display("failures = %0d", failures);
    $display("unknown_outputs = %0d", unknown_outputs);
    $finish_and_return(1);
  end

endmodule
