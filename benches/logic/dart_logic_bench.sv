// Dart-Stretch control logic bench
`timescale 1ns / 1ps

module dart_logic_bench;

  // Timing
  localparam realtime PERIOD = 6.25;
  localparam realtime HALF = PERIOD / 2;
  localparam realtime STEP = 0.001;               // one precision step
  localparam realtime TOLERANCE = 0.0005;
  localparam realtime CAPTURE_WIDTH = 1.0;
  localparam realtime HOLD_DELAY = 0.4;           // the gate latch's hold latch, D to Q at ss_cold, kit SPICE netlist
  localparam realtime PULSE = 0.6;                // the gate latch's set pulse
  localparam int RESET_CYCLES = 4;
  localparam int RECOVERY_CYCLES = 24;
  localparam int CLASSIFY_EDGES = 3;              // rising edges from a capture to its classification
  localparam real DONE_LIMIT_CYCLES = 62.5;
  localparam real IDLE_LIMIT_CYCLES = 64.0;
  localparam real STRETCH = 32.0;
  localparam real LSB = PERIOD / STRETCH;
  localparam realtime CROSSING_TOLERANCE = 0.01;
  localparam realtime WATCHDOG = 10_000_000.0;

  // Comparator modes
  localparam int RAMP = 0;   // the model's own comparator on its ramp
  localparam int EDGE = 1;   // forced: flips above at a chosen compare edge
  localparam int LOW = 2;    // forced: stuck below
  localparam int HIGH = 3;   // forced: stuck above
  localparam int NONE = -1;

  // Interpolator model
  real vdd = 1.8;
  real iref = 10.0e-6;
  logic clk = 1'b0;
  logic capture = 1'b0;
  logic rst_n = 1'b0;
  logic ovf, unf, done, miss, stop;
  logic [5:0] code;

  dart_model model (
      .vdd(vdd), .iref(iref), .clk(clk), .capture(capture), .rst_n(rst_n),
      .code(code), .ovf(ovf), .unf(unf), .done(done), .miss(miss), .stop(stop)
  );

  // Control logic, gate latch and SEEN inside the model
  // seen, the edge path's sample of the gate latch, is the latch's clear enable.
  wire accept = model.accept;
  wire seen = model.seen;
  wire hold = model.hold;
  wire chg = model.chg;
  wire dis = model.dis;
  wire rst = model.rst;

  // Clock
  // Rising edges at odd multiples of HALF, falling edges at multiples of PERIOD.
  always #(HALF) clk = ~clk;

  // Capture pulse
  realtime capture_width = CAPTURE_WIDTH;
  always @(posedge capture) capture <= #(capture_width) 1'b0;

  // Failures
  int failures = 0;
  int unknown_outputs = 0;
  int conversions = 0;
  int messages = 0;
  int unknown_messages = 0;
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

  function automatic real magnitude(input real value);
    magnitude = (value < 0.0) ? -value : value;
  endfunction

  function automatic logic near(input realtime value, input realtime wanted);
    near = magnitude(value - wanted) <= TOLERANCE;
  endfunction

  task automatic expect_time(input string name, input realtime value, input realtime wanted);
    if (!near(value, wanted)) fail($sformatf("%s at %0.3f ns, expected %0.3f ns", name, value, wanted));
  endtask

  // Either of two times, for an event whose cause fell exactly on a clock edge
  task automatic expect_time_either(input string name, input realtime value, input realtime wanted,
                                    input realtime other);
    if (!near(value, wanted) && !near(value, other))
      fail($sformatf("%s at %0.3f ns, expected %0.3f or %0.3f ns", name, value, wanted, other));
  endtask

  function automatic int unknown_bits();
    logic [14:0] outputs;
    outputs = {accept, seen, hold, chg, code, ovf, unf, done, miss, stop};
    unknown_bits = 0;
    for (int i = 0; i < 15; i++) if (outputs[i] !== 1'b0 && outputs[i] !== 1'b1) unknown_bits++;
  endfunction

  // Unknown outputs after a reset
  task automatic count_unknown(input string where);
    int bits;
    bits = unknown_bits();
    if (bits > 0) begin
      unknown_messages++;
      if (unknown_messages <= 20)
        $display("UNKNOWN %0.3f ns [%s] %0d output bits x or z %s", $realtime, label, bits, where);
      if (unknown_messages == 20) $display("(further unknown output messages suppressed)");
    end
    unknown_outputs += bits;
  endtask

  // Sample every output after each clock edge from RST_N's first release on
  logic released_once = 1'b0;
  always @(posedge rst_n) released_once = 1'b1;
  always @(clk) if (released_once) begin
    #(STEP);
    count_unknown(clk ? "after a rising edge" : "after a falling edge");
  end

  // Edge log
  int dis_rises, dis_falls, chg_rises, chg_falls, rst_rises, rst_falls;
  int done_rises, done_falls, stop_rises, stop_falls, stop_seen;
  int accept_rises, accept_falls, seen_rises, seen_falls, hold_rises, hold_falls;
  int miss_changes;
  realtime dis_rise_at, dis_fall_at, chg_rise_at, chg_fall_at, rst_rise_at, rst_fall_at;
  realtime done_rise_at, done_fall_at, stop_rise_at, stop_fall_at, stop_seen_at;
  realtime accept_rise_at, accept_fall_at, seen_rise_at, seen_fall_at, hold_rise_at, hold_fall_at;
  realtime miss_change_at[4];
  logic miss_change_to[4];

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
  always @(posedge accept) begin accept_rises++; accept_rise_at = $realtime; end
  always @(negedge accept) begin accept_falls++; accept_fall_at = $realtime; end
  always @(posedge seen) begin seen_rises++; seen_rise_at = $realtime; end
  always @(negedge seen) begin seen_falls++; seen_fall_at = $realtime; end
  always @(posedge hold) begin hold_rises++; hold_rise_at = $realtime; end
  always @(negedge hold) begin hold_falls++; hold_fall_at = $realtime; end
  always @(miss) begin
    if (miss_changes < 4) begin
      miss_change_at[miss_changes] = $realtime;
      miss_change_to[miss_changes] = miss;
    end
    miss_changes++;
  end

  // Timer model
  // A timer flop reads STOP before this edge's updates, as a real flop would. Its coarse count
  // numbers the rising edges from 1, the first at HALF.
  int coarse = 0;
  int coarse_at_stop = 0;
  always @(posedge clk) begin
    coarse++;
    if (stop === 1'b1) begin
      stop_seen++;
      stop_seen_at = $realtime;
      coarse_at_stop = coarse;
    end
  end

  // Capture time rebuilt as the timer does: E0 is the rising edge before the one that saw STOP
  function automatic realtime rebuilt_capture();
    rebuilt_capture = HALF + (coarse_at_stop - 2) * PERIOD - code * LSB;
  endfunction

  task automatic clear_log();
    dis_rises = 0; dis_falls = 0; chg_rises = 0; chg_falls = 0; rst_rises = 0; rst_falls = 0;
    done_rises = 0; done_falls = 0; stop_rises = 0; stop_falls = 0; stop_seen = 0;
    accept_rises = 0; accept_falls = 0; seen_rises = 0; seen_falls = 0; hold_rises = 0; hold_falls = 0;
    miss_changes = 0;
  endtask

  task automatic expect_quiet(input string where);
    if (dis_rises + dis_falls + chg_rises + chg_falls + rst_rises + rst_falls + done_rises
        + done_falls + stop_rises + stop_falls + stop_seen + accept_rises + accept_falls
        + seen_rises + seen_falls + hold_rises + hold_falls + miss_changes != 0)
      fail($sformatf("outputs moved %s", where));
  endtask

  // Overlap
  always @(dis, chg, rst, accept, seen) begin
    #(STEP);
    if (dis === 1'b1 && chg === 1'b1) fail("dis and chg on together");
    if (dis === 1'b1 && rst === 1'b1) fail("dis and rst on together");
    if (chg === 1'b1 && rst === 1'b1) fail("chg and rst on together");
    if (accept === 1'b1 && seen === 1'b1) fail("accept and seen high together");
  end

  // Flags hold between stops
  always @(code, ovf, unf) begin : flags_hold
    realtime at;
    logic reset_low;
    at = $realtime;
    reset_low = (rst_n !== 1'b1);
    #(STEP);
    if (!reset_low && !near(at, rst_rise_at)) fail("code or flags changed outside a stop");
  end

  // Comparator
  // RAMP leaves the model's comparator on its own ramp; the other modes force its output, 2.8 ns after
  // each edge, the slowest answer budgeted at ss_cold. In RAMP and EDGE modes the answer is unknown while
  // the reset switch holds RAMP at VSTART, so that no output may follow it there.
  int comparator_mode = LOW;
  int flip_edge = 1;
  realtime e0_expected = 0.0;
  realtime compare_delay = 2.8;
  logic forced = 1'b0;

  always @(posedge clk) begin : compare
    real index;
    logic decision;
    index = $floor(($realtime - e0_expected) / PERIOD + 0.5);
    case (comparator_mode)
      EDGE:    decision = (rst === 1'b1) ? 1'bx : (index >= flip_edge);
      HIGH:    decision = 1'b1;
      default: decision = 1'b0;
    endcase
    forced <= #(compare_delay) decision;
  end

  // Release hands CMP back to the model, which sets it at its next compare edge.
  always @(comparator_mode, rst) begin
    if (comparator_mode != RAMP) force model.cmp = forced;
    else if (rst === 1'b1) force model.cmp = 1'bx;
    else release model.cmp;
  end

  // Nominal parameters
  // The expected codes and times assume an ideal ramp: a ratio of exactly 32 and no offset, delay,
  // slope or noise but the comparator's own delay.
  task automatic check_parameters();
    real ratio;
    ratio = (model.sink_current / model.discharge_capacitance)
            / (model.source_current / model.recharge_capacitance);
    if (magnitude(ratio - STRETCH) > 1.0e-9 || model.sink_slope != 0.0 || model.source_slope != 0.0
        || model.comparator_offset != 0.0 || model.comparator_noise != 0.0
        || model.comparator_delay <= 0.0 || model.comparator_delay * 1.0e9 >= HALF
        || model.discharge_start_delay != 0.0 || model.discharge_stop_delay != 0.0
        || model.recharge_start_delay != 0.0 || model.history_shift != 0.0)
      fail("the model's parameters are not the nominal ones that this bench expects");
    if (model.gate_latch.HOLD_DELAY != HOLD_DELAY || model.gate_latch.PULSE != PULSE)
      fail("the model's gate latch is not timed as this bench expects");
  endtask

  // E0 after a capture
  // The first falling edge strictly after the capture, then the next rising edge.
  function automatic realtime edge_zero(input realtime at);
    edge_zero = ($floor((at + TOLERANCE) / PERIOD) + 1.0) * PERIOD + HALF;
  endfunction

  // Stopping edge for a first compare edge found above
  function automatic realtime stop_edge(input realtime e0, input int first_above);
    stop_edge = e0 + ((first_above <= 56) ? first_above + 1 : 57) * PERIOD;
  endfunction

  // First compare edge that finds RAMP above
  function automatic int first_edge_above(input int comparator, input int flip, input realtime dt);
    case (comparator)
      RAMP:    first_edge_above = $rtoi($floor(STRETCH * dt / PERIOD + 0.5)) + 1;
      EDGE:    first_edge_above = flip;
      HIGH:    first_edge_above = 1;
      default: first_edge_above = 999;
    endcase
  endfunction

  // First clock edge of either kind after a capture
  function automatic realtime next_clock_edge(input realtime at);
    next_clock_edge = ($floor((at + TOLERANCE) / HALF) + 1.0) * HALF;
  endfunction

  // Classification edge of a capture
  // The third rising edge after it. A capture exactly on a rising edge may be counted by that edge or
  // by the next one, so its classification may come one period earlier.
  function automatic realtime classify_edge(input realtime at);
    classify_edge = ($floor((at - HALF + TOLERANCE) / PERIOD) + CLASSIFY_EDGES) * PERIOD + HALF;
  endfunction

  function automatic logic on_rising_edge(input realtime at);
    on_rising_edge = near(at - HALF, $floor((at - HALF + TOLERANCE) / PERIOD) * PERIOD);
  endfunction

  // Expected MISS changes
  // MISS follows the latest classification: low if the captures classified at that edge were exactly
  // the one that the gate latch took, high otherwise.
  realtime expected_at[4];
  logic expected_to[4];
  logic expected_early[4];
  int expected_changes;
  logic expected_miss;

  task automatic expect_misses_from(input logic start);
    expected_changes = 0;
    expected_miss = start;
  endtask

  task automatic expect_classification(input realtime capture_at, input logic value);
    if (value !== expected_miss && expected_changes < 4) begin
      expected_at[expected_changes] = classify_edge(capture_at);
      expected_to[expected_changes] = value;
      expected_early[expected_changes] = on_rising_edge(capture_at);
      expected_changes++;
    end
    expected_miss = value;
  endtask

  task automatic check_misses(input string where);
    expect_int({"miss changes ", where}, miss_changes, expected_changes);
    for (int i = 0; i < expected_changes && i < miss_changes && i < 4; i++) begin
      if (miss_change_to[i] !== expected_to[i])
        fail($sformatf("miss change %0d %s is to %b, expected %b", i, where, miss_change_to[i],
                       expected_to[i]));
      if (expected_early[i])
        expect_time_either($sformatf("miss change %0d %s", i, where), miss_change_at[i], expected_at[i],
                           expected_at[i] - PERIOD);
      else expect_time($sformatf("miss change %0d %s", i, where), miss_change_at[i], expected_at[i]);
    end
    expect_bit({"miss ", where}, miss, expected_miss);
  endtask

  // Results
  real worst_rounding = 0.0;
  realtime worst_rebuild = 0.0;
  realtime last_rebuild_error = 0.0;
  real longest_done_cycles = 0.0;

  task automatic wait_done(input realtime deadline);
    while (done !== 1'b1 && $realtime < deadline) @(posedge done or negedge clk);
    #(STEP);
    if (done !== 1'b1) fail("DONE did not rise in time");
  endtask

  // Later captures of a conversion, from the first, in order
  realtime extras[8];
  int extra_count = 0;

  // Late sets of the gate latch already accounted for
  int late_sets_checked = 0;

  // Checks of one conversion, from its capture
  // The latch must not take the extra captures. DONE waits for the classification of every capture,
  // so one in the last cycles of a conversion delays it.
  task automatic finish_conversion(input realtime t_capture, input int first_above, input logic miss_before);
    realtime e0, dt, stop_at, idle_at, done_at;
    int code_wanted;
    logic ovf_wanted, unf_wanted, together;
    real exact, cycles;
    realtime error;

    // Expected sequence
    e0 = edge_zero(t_capture);
    dt = e0 - t_capture;
    stop_at = stop_edge(e0, first_above);
    idle_at = stop_at + RESET_CYCLES * PERIOD;
    code_wanted = (first_above <= 56) ? first_above - 1 : 56;
    ovf_wanted = (first_above > 56);
    unf_wanted = (first_above <= 7);

    // Expected classifications
    done_at = idle_at;
    together = (extra_count > 0 && near(classify_edge(t_capture + extras[0]), classify_edge(t_capture)));
    expect_misses_from(miss_before);
    expect_classification(t_capture, together);
    for (int i = 0; i < extra_count; i++) begin
      expect_classification(t_capture + extras[i], 1'b1);
      if (classify_edge(t_capture + extras[i]) > done_at) done_at = classify_edge(t_capture + extras[i]);
    end

    wait_done(t_capture + 80 * PERIOD);

    // Sequence
    if (model.gate_latch.late_sets != late_sets_checked) fail("converted after a late set of the gate latch");
    late_sets_checked = model.gate_latch.late_sets;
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

    // Gate controls
    expect_int("accept falls", accept_falls, 1);
    expect_int("accept rises", accept_rises, 1);
    if (on_rising_edge(t_capture))
      expect_time_either("accept fall", accept_fall_at, next_clock_edge(t_capture), t_capture);
    else expect_time("accept fall", accept_fall_at, next_clock_edge(t_capture));
    expect_time("accept rise", accept_rise_at, done_at);
    expect_int("seen rises", seen_rises, 1);
    expect_int("seen falls", seen_falls, 1);
    expect_time("seen rise", seen_rise_at, e0 - HALF);
    expect_time("seen fall", seen_fall_at, e0 + HALF);
    expect_int("hold rises", hold_rises, 1);
    expect_int("hold falls", hold_falls, 1);
    expect_time("hold rise", hold_rise_at, e0);
    expect_time("hold fall", hold_fall_at, stop_at);

    // Result
    expect_int("code", code, code_wanted);
    expect_bit("ovf", ovf, ovf_wanted);
    expect_bit("unf", unf, unf_wanted);
    check_misses("after a conversion");
    if (unknown_bits() != 0) fail("unknown output after a conversion");

    // Interval and rounding
    cycles = (done_rise_at - t_capture) / PERIOD;
    if (cycles > longest_done_cycles) longest_done_cycles = cycles;
    if (cycles > DONE_LIMIT_CYCLES + 1e-6) fail($sformatf("DONE %0.3f cycles after capture", cycles));
    if (comparator_mode == RAMP) begin
      exact = STRETCH * dt / PERIOD;
      if (magnitude(code - exact) > worst_rounding) worst_rounding = magnitude(code - exact);
      if (magnitude(code - exact) > 0.5) fail($sformatf("code %0d for 32 dt/T = %0.4f", code, exact));

      // Ramp crossing: the discharge lasted exactly from the capture to E0
      if (magnitude(model.crossing - (e0 + HALF + STRETCH * dt)) > CROSSING_TOLERANCE)
        fail($sformatf("ramp crossed VSTART at %0.3f ns, expected %0.3f ns", model.crossing,
                       e0 + HALF + STRETCH * dt));

      // Capture time rebuilt from STOP and CODE
      error = rebuilt_capture() - t_capture;
      last_rebuild_error = error;
      if (magnitude(error) > worst_rebuild) worst_rebuild = magnitude(error);
      if (magnitude(error) > LSB)
        fail($sformatf("capture rebuilt from STOP and CODE at %0.3f ns, %0.3f ns off", rebuilt_capture(), error));
    end
    conversions++;
    clear_log();
  endtask

  // Checks of a capture that set the gate latch late
  // E0 clears the latch and drops the capture: RST closes at the falling edge after E0, DONE rises after
  // the reset cycles, CODE and the flags keep the last conversion's, and MISS is raised.
  task automatic finish_dropped(input realtime t_capture, input int code_before, input logic ovf_before,
                                input logic unf_before, input logic miss_before);
    realtime set_at, e0, done_at;
    wait_done(t_capture + 80 * PERIOD);
    set_at = dis_rise_at;
    e0 = edge_zero(set_at);
    done_at = e0 + RESET_CYCLES * PERIOD;
    if (classify_edge(t_capture) > done_at) done_at = classify_edge(t_capture);

    // Late set
    if (set_at < t_capture - TOLERANCE || set_at > t_capture + PULSE + TOLERANCE)
      fail($sformatf("gate latch set at %0.3f ns for a capture at %0.3f ns", set_at, t_capture));
    if (model.gate_latch.late_sets != late_sets_checked && !near(model.gate_latch.late_set_at, set_at))
      fail($sformatf("late set reported at %0.3f ns, dis rose at %0.3f ns", model.gate_latch.late_set_at, set_at));
    late_sets_checked = model.gate_latch.late_sets;

    // Sequence
    expect_int("dis rises for a dropped capture", dis_rises, 1);
    expect_int("dis falls for a dropped capture", dis_falls, 1);
    expect_time("dis fall (E0) for a dropped capture", dis_fall_at, e0);
    expect_int("rst falls for a dropped capture", rst_falls, 1);
    expect_int("rst rises for a dropped capture", rst_rises, 1);
    expect_time("rst fall for a dropped capture", rst_fall_at, set_at);
    expect_time("rst rise for a dropped capture", rst_rise_at, e0 + HALF);
    expect_int("stop rises for a dropped capture", stop_rises, 0);
    expect_int("timer edges seeing stop for a dropped capture", stop_seen, 0);
    expect_int("chg rises for a dropped capture", chg_rises, 0);
    expect_int("seen rises for a dropped capture", seen_rises, 1);
    expect_int("seen falls for a dropped capture", seen_falls, 1);
    expect_time("seen rise for a dropped capture", seen_rise_at, e0 - HALF);
    expect_time("seen fall for a dropped capture", seen_fall_at, e0 + HALF);
    expect_int("hold rises for a dropped capture", hold_rises, 0);
    expect_int("done falls for a dropped capture", done_falls, 1);
    expect_time("done fall for a dropped capture", done_fall_at, t_capture);
    expect_int("done rises for a dropped capture", done_rises, 1);
    expect_time("done rise for a dropped capture", done_rise_at, done_at);
    expect_int("accept rises for a dropped capture", accept_rises, 1);
    expect_time("accept rise for a dropped capture", accept_rise_at, done_at);

    // Result of the last conversion, and MISS
    expect_int("code after a dropped capture", code, code_before);
    expect_bit("ovf after a dropped capture", ovf, ovf_before);
    expect_bit("unf after a dropped capture", unf, unf_before);
    expect_misses_from(miss_before);
    expect_classification(t_capture, 1'b1);
    check_misses("after a dropped capture");
    if (unknown_bits() != 0) fail("unknown output after a dropped capture");
    clear_log();
  endtask

  // One conversion
  // anchor 0: capture at phase after the next falling edge; anchor 1: at phase after now.
  task automatic convert(input int anchor, input realtime phase, input int comparator, input int flip,
                         input realtime extra_first, input realtime extra_second);
    realtime t_capture;
    logic miss_before;

    // Idle
    if (done !== 1'b1) fail("not idle before a capture");
    expect_quiet("while idle");
    expect_bit("rst", rst, 1'b1);
    expect_bit("dis", dis, 1'b0);
    expect_bit("chg", chg, 1'b0);
    expect_bit("accept", accept, 1'b1);
    expect_bit("seen", seen, 1'b0);
    expect_bit("hold", hold, 1'b0);
    if (anchor == 0) @(negedge clk);
    if (phase > 0.0) #(phase);
    t_capture = $realtime;
    comparator_mode = comparator;
    flip_edge = flip;
    e0_expected = edge_zero(t_capture);
    miss_before = miss;
    clear_log();

    // Capture
    // MISS keeps its value until the capture's classification.
    capture = 1'b1;
    #(STEP);
    expect_bit("dis at capture", dis, 1'b1);
    expect_bit("rst at capture", rst, 1'b0);
    expect_bit("done at capture", done, 1'b0);
    expect_bit("chg at capture", chg, 1'b0);
    expect_bit("miss at capture", miss, miss_before);

    // Captures while busy
    extra_count = 0;
    if (extra_first > 0.0) extras[extra_count++] = extra_first;
    if (extra_second > 0.0) extras[extra_count++] = extra_second;
    for (int i = 0; i < extra_count; i++) begin
      #(t_capture + extras[i] - $realtime);
      if (capture !== 1'b0) fail("bench: CAPTURE still high at a later capture");
      capture = 1'b1;
    end

    finish_conversion(t_capture, first_edge_above(comparator, flip, e0_expected - t_capture), miss_before);
  endtask

  // Start a conversion and return at once
  task automatic launch(input realtime phase, input int comparator, input int flip);
    wait (done === 1'b1);
    @(negedge clk);
    #(phase);
    comparator_mode = comparator;
    flip_edge = flip;
    e0_expected = edge_zero($realtime);
    capture = 1'b1;
  endtask

  // A capture placed against DONE's rise
  // A fresh conversion first, then a capture at offset from the rising edge that ends its reset cycles,
  // where accept rises, held high for width. The capture must be converted or flagged, never both and
  // never neither. One before the edge is flagged. One after it but before accept_held has risen is
  // flagged too, and sets the gate latch late if CAPTURE is still high when accept_held rises inside the
  // latch's set pulse; E0 then drops it. One after accept_held's rise is converted.
  task automatic sweep_point(input realtime offset, input realtime width, output logic converted,
                             output logic dropped);
    realtime t_first, e0_first, stop_first, idle_first, t_capture, classified;
    int above_first, late_sets_before;
    logic flagged, late;
    realtime wait_for, window;

    // First conversion
    if (done !== 1'b1) fail("not idle before a sweep point");
    @(negedge clk);
    #(2.0);
    t_first = $realtime;
    comparator_mode = RAMP;
    e0_first = edge_zero(t_first);
    above_first = first_edge_above(RAMP, 0, e0_first - t_first);
    stop_first = stop_edge(e0_first, above_first);
    idle_first = stop_first + RESET_CYCLES * PERIOD;
    clear_log();
    capture = 1'b1;
    #(idle_first + offset - $realtime);
    expect_int("first dis rises", dis_rises, 1);
    expect_int("first stop rises", stop_rises, 1);
    expect_int("first rst rises", rst_rises, 1);
    expect_time("first rst rise", rst_rise_at, stop_first);
    expect_int("first code", code, above_first - 1);
    expect_bit("miss after the first conversion", miss, 1'b0);
    if (offset > TOLERANCE) begin
      expect_int("first done rises", done_rises, 1);
      expect_time("first done rise", done_rise_at, idle_first);
    end
    if (model.gate_latch.late_sets != late_sets_checked) fail("late set of the gate latch before a sweep point");
    late_sets_checked = model.gate_latch.late_sets;

    // Capture against DONE's rise
    clear_log();
    t_capture = $realtime;
    late_sets_before = model.gate_latch.late_sets;
    capture_width = width;
    capture = 1'b1;
    #(STEP);
    capture_width = CAPTURE_WIDTH;
    expect_bit("done at the capture", done, 1'b0);
    wait_done(t_capture + 80 * PERIOD);
    classified = classify_edge(t_capture);
    if ($realtime < classified + STEP) #(classified + STEP - $realtime);
    wait (capture === 1'b0);
    @(posedge clk);
    #(STEP);

    // Outcome
    late = (model.gate_latch.late_sets != late_sets_before);
    converted = (stop_rises != 0);
    dropped = (dis_rises != 0 && !converted);
    flagged = (miss === 1'b1);
    if (converted && flagged)
      fail($sformatf("capture %0.3f ns from DONE's rise converted and flagged", offset));
    if (!converted && !flagged)
      fail($sformatf("capture %0.3f ns from DONE's rise neither converted nor flagged", offset));
    if (converted && late) fail($sformatf("capture %0.3f ns from DONE's rise converted after a late set", offset));
    if (offset < -TOLERANCE && (converted || dropped)) fail("capture before DONE's rise set the gate latch");
    if (offset > TOLERANCE && offset < HOLD_DELAY - TOLERANCE) begin
      // Set late if CAPTURE and the set pulse outlast the wait for accept_held; either on a tie
      wait_for = HOLD_DELAY - offset;
      window = (width < PULSE) ? width : PULSE;
      if (converted) fail("capture before accept_held's rise converted");
      if (!near(wait_for, window) && dropped !== (wait_for < window))
        fail($sformatf("capture %0.3f ns from DONE's rise %0s the gate latch late", offset,
                       dropped ? "set" : "did not set"));
    end
    if (offset > HOLD_DELAY + TOLERANCE && !converted) fail("capture after accept_held's rise not converted");

    if (converted) begin
      extra_count = 0;
      finish_conversion(t_capture, first_edge_above(RAMP, 0, edge_zero(t_capture) - t_capture), 1'b0);
    end else if (dropped) begin
      finish_dropped(t_capture, above_first - 1, 1'b0, 1'b0, 1'b0);
    end else begin
      // Flagged: nothing moves but DONE and MISS
      expect_int("dis rises after a missed capture", dis_rises, 0);
      expect_int("rst falls after a missed capture", rst_falls, 0);
      expect_int("chg rises after a missed capture", chg_rises, 0);
      expect_int("stop rises after a missed capture", stop_rises, 0);
      expect_int("seen rises after a missed capture", seen_rises, 0);
      expect_int("hold rises after a missed capture", hold_rises, 0);
      expect_int("code after a missed capture", code, above_first - 1);
      expect_int("done rises after a missed capture", done_rises, 1);
      expect_misses_from(1'b0);
      expect_classification(t_capture, 1'b1);
      check_misses("after a missed capture");
      if (on_rising_edge(t_capture))
        expect_time_either("done rise after a missed capture", done_rise_at, classified, classified - PERIOD);
      else expect_time("done rise after a missed capture", done_rise_at, classified);
      if (unknown_bits() != 0) fail("unknown output after a missed capture");
      clear_log();
    end
  endtask

  // Reset pulse, from now
  // Checks the outputs at once, while low and through a recovery of 24 rising edges.
  task automatic reset_pulse(input realtime width, input realtime late_capture);
    realtime late_at;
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
    expect_int("accept rises at reset", accept_rises, 0);
    expect_int("seen rises at reset", seen_rises, 0);
    expect_int("hold rises at reset", hold_rises, 0);
    if (miss_changes > 1 || (miss_changes == 1 && miss_change_to[0] !== 1'b0)) fail("miss rose at reset");
    expect_bit("dis in reset", dis, 1'b0);
    expect_bit("chg in reset", chg, 1'b0);
    expect_bit("rst in reset", rst, 1'b1);
    expect_bit("done in reset", done, 1'b0);
    expect_bit("stop in reset", stop, 1'b0);
    expect_bit("accept in reset", accept, 1'b0);
    // SEEN, the clear's enable held from the rising edge, clears at the clock's next fall
    if (clk !== 1'b1) expect_bit("seen in reset", seen, 1'b0);
    else fork
      begin
        @(negedge clk);
        #(STEP);
        if (rst_n === 1'b0) expect_bit("seen in reset after the falling edge", seen, 1'b0);
      end
    join_none
    expect_bit("hold in reset", hold, 1'b0);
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
    count_unknown("at release");
    edges = 0;
    while (done !== 1'b1 && edges < 40) begin
      @(posedge clk);
      edges++;
      if (edges == 2 && late_capture > 0.0) begin
        // A capture two cycles after the release
        #(late_capture);
        late_at = $realtime;
        capture = 1'b1;
        #(STEP);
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
    expect_int("seen rises in recovery", seen_rises, 0);
    expect_int("hold rises in recovery", hold_rises, 0);
    expect_int("accept rises in recovery", accept_rises, 1);
    expect_bit("rst in idle", rst, 1'b1);
    expect_bit("accept in idle", accept, 1'b1);
    expect_misses_from(1'b0);
    if (late_capture > 0.0) expect_classification(late_at, 1'b1);
    check_misses("after recovery");
    count_unknown("after recovery");
    clear_log();
  endtask

  // Cases
  task automatic case_power_up();
    label = "power_up";
    rst_n = 1'b0;
    #(STEP);
    check_parameters();
    // Switch and gate controls follow RST_N alone
    expect_bit("dis at power-up", dis, 1'b0);
    expect_bit("chg at power-up", chg, 1'b0);
    expect_bit("rst at power-up", rst, 1'b1);
    expect_bit("done at power-up", done, 1'b0);
    expect_bit("accept at power-up", accept, 1'b0);
    expect_bit("seen at power-up", seen, 1'b0);
    expect_bit("hold at power-up", hold, 1'b0);
    #(2 * PERIOD + 1.0);
    if (unknown_bits() != 0) fail("outputs unknown two cycles into power-up with RST_N low");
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
  // The model's comparator delay runs at its nominal value, then at 2.8 ns (the ss_cold budget), 0.2 ns
  // and 3.0 ns, just under the half period after which the falling edge samples it, and is set back.
  task automatic case_rounding();
    real nominal_delay = model.comparator_delay;
    realtime delays[4] = '{nominal_delay * 1.0e9, 2.8, 0.2, 3.0};
    realtime steps[4] = '{0.007, 0.013, 0.031, 0.031};
    int codes_seen[64];
    int start = conversions;
    int missing = 0;
    int last_code;
    int monotonic_breaks = 0;
    label = "rounding";
    foreach (codes_seen[c]) codes_seen[c] = 0;
    foreach (delays[d]) begin
      model.comparator_delay = delays[d] * 1.0e-9;
      last_code = -1;
      for (realtime phase = 0.0; phase < PERIOD - STEP / 2; phase += steps[d]) begin
        convert(0, phase, RAMP, 0, NONE, NONE);
        codes_seen[code]++;
        if (last_code >= 0 && code > last_code) monotonic_breaks++;
        last_code = code;
      end
      $display("case rounding: comparator delay %0.1f ns swept, failures %0d", delays[d], failures);
    end
    model.comparator_delay = nominal_delay;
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

  // Captures on both sides of a falling edge
  // One just before a falling edge ends its interval at the next rising edge (code near 16), one just
  // after it a period later (near 48). The timer rebuilds each from the edge at which it saw STOP and
  // CODE, and every conversion in RAMP mode holds that to one LSB of the true capture time.
  task automatic case_falling();
    realtime offsets[13] = '{-0.050, -0.020, -0.010, -0.005, -0.002, -0.001, 0.0, 0.001, 0.002, 0.005,
                             0.010, 0.020, 0.050};
    realtime worst = 0.0;
    label = "falling";
    foreach (offsets[i]) begin
      convert(0, PERIOD + offsets[i], RAMP, 0, NONE, NONE);
      if (magnitude(last_rebuild_error) > worst) worst = magnitude(last_rebuild_error);
      $display("case falling: capture %6.3f ns from a falling edge, code %0d, rebuilt %7.4f ns off, failures %0d",
               offsets[i], code, last_rebuild_error, failures);
    end
    $display("case falling: largest error of the rebuilt capture time %0.4f ns (limit %0.4f), failures %0d",
             worst, LSB, failures);
  endtask

  // Reference open
  // With IREF at zero the ramp stays where it is. The conversion must end flagged (UNF or OVF), never
  // with a plain code, and DONE must be high again within 64 cycles of CAPTURE; with the reference back
  // the next conversion must be right.
  task automatic open_conversion(input realtime phase, input realtime open_after);
    realtime t_capture;
    real cycles;
    if (done !== 1'b1) fail("not idle before a capture with the reference open");
    comparator_mode = RAMP;
    if (open_after <= 0.0) iref = 0.0;
    @(negedge clk);
    #(phase);
    t_capture = $realtime;
    clear_log();
    capture = 1'b1;
    #(STEP);
    expect_bit("dis at a capture with the reference open", dis, 1'b1);
    expect_bit("done at a capture with the reference open", done, 1'b0);
    if (open_after > 0.0) begin
      #(t_capture + open_after - $realtime);
      iref = 0.0;
    end
    wait_done(t_capture + 80 * PERIOD);
    cycles = (done_rise_at - t_capture) / PERIOD;
    if (ovf !== 1'b1 && unf !== 1'b1) fail($sformatf("reference open: plain code %0d, no flag", code));
    if (cycles > IDLE_LIMIT_CYCLES) fail($sformatf("reference open: DONE %0.3f cycles after CAPTURE", cycles));
    expect_int("stop rises with the reference open", stop_rises, 1);
    expect_int("dis rises with the reference open", dis_rises, 1);
    expect_bit("miss with the reference open", miss, 1'b0);
    if (unknown_bits() != 0) fail("unknown output with the reference open");
    $display("case iref_open: capture %0.3f ns after a falling edge, opened %0.3f ns after it: code %0d, ovf %b, unf %b, DONE %0.3f cycles after CAPTURE, failures %0d",
             phase, open_after, code, ovf, unf, cycles, failures);
    iref = 10.0e-6;
    clear_log();
  endtask

  task automatic case_iref_open();
    realtime phases[4] = '{0.001, 0.2, 3.125, 6.2};
    label = "iref_open";
    foreach (phases[p]) begin
      open_conversion(phases[p], 0.0);
      convert(0, 2.0, RAMP, 0, NONE, NONE);
    end
    open_conversion(1.0, 2.0);                // during the discharge
    convert(0, 2.0, RAMP, 0, NONE, NONE);
    open_conversion(1.0, 12 * PERIOD);        // during the recharge
    convert(0, 2.0, RAMP, 0, NONE, NONE);
    $display("case iref_open: failures %0d", failures);
  endtask

  // Captures while busy
  // Each is flagged by its classification, three rising edges after it, and one in the last cycles
  // of a conversion holds DONE low until then.
  task automatic case_miss();
    realtime stop_at, done_at, idle_at;
    logic converted, dropped;
    label = "miss";
    // Before E0, during the count, then the next capture clears MISS
    convert(0, 0.5, RAMP, 0, 3.0, edge_zero(0.5) - 0.5 + 10.3 * PERIOD);
    convert(0, 2.0, RAMP, 0, NONE, NONE);
    convert(0, 0.5, EDGE, 20, 3.0, edge_zero(0.5) - 0.5 + 10.3 * PERIOD);
    convert(0, 2.0, RAMP, 0, NONE, NONE);
    $display("case miss: during the discharge and the recharge, failures %0d", failures);
    // In the reset cycles, and a cycle before DONE
    stop_at = stop_edge(PERIOD + HALF, first_edge_above(RAMP, 0, PERIOD + HALF - 0.7)) - 0.7;
    convert(0, 0.7, RAMP, 0, stop_at + 1.5 * PERIOD, stop_at + 3 * PERIOD + 1.0);
    stop_at = stop_edge(PERIOD + HALF, 12) - 0.7;
    convert(0, 0.7, EDGE, 12, stop_at + 1.5 * PERIOD, stop_at + 3 * PERIOD + 1.0);
    $display("case miss: in the reset cycles, failures %0d", failures);
    // One step before DONE rises, then one step after it, and one step after accept_held's rise
    // The one after DONE's rise sets the gate latch late and is dropped.
    done_at = stop_edge(PERIOD + HALF, 30) - 1.1 + RESET_CYCLES * PERIOD;
    convert(0, 1.1, EDGE, 30, done_at - STEP, NONE);
    convert(0, 2.0, RAMP, 0, NONE, NONE);
    sweep_point(STEP, CAPTURE_WIDTH, converted, dropped);
    if (converted || !dropped) fail("capture a step after DONE's rise not dropped");
    convert(0, 1.1, EDGE, 30, NONE, NONE);
    convert(1, HOLD_DELAY, EDGE, 25, NONE, NONE);
    $display("case miss: a step either side of DONE's rise, failures %0d", failures);
    // One in the last cycle, then one after the reset cycles while the first awaits its classification
    // DONE is low for both, so neither may be converted.
    launch(0.2, EDGE, 18);
    idle_at = stop_edge(e0_expected, 18) + RESET_CYCLES * PERIOD;
    #(idle_at - 0.5 - $realtime);
    capture = 1'b1;
    #(1.2);
    clear_log();
    expect_bit("done before a capture that waits", done, 1'b0);
    if (capture !== 1'b0) fail("bench: CAPTURE still high at a second capture");
    capture = 1'b1;
    wait_done($realtime + 80 * PERIOD);
    if ($realtime < idle_at + 3 * PERIOD + STEP) #(idle_at + 3 * PERIOD + STEP - $realtime);
    expect_int("dis rises for a capture while DONE is low", dis_rises, 0);
    expect_int("stop rises for a capture while DONE is low", stop_rises, 0);
    expect_int("code after two missed captures", code, 17);
    expect_int("done rises after two missed captures", done_rises, 1);
    expect_time("done rise after two missed captures", done_rise_at, idle_at + 3 * PERIOD);
    expect_misses_from(1'b0);
    expect_classification(idle_at - 0.5, 1'b1);
    expect_classification(idle_at + 0.7, 1'b1);
    check_misses("after two missed captures");
    clear_log();
    $display("case miss: a capture while an earlier one awaits its classification, failures %0d", failures);
    // On the very edge at which DONE rises
    sweep_point(0.0, CAPTURE_WIDTH, converted, dropped);
    $display("case miss: a capture on the edge that raises DONE was %0s, failures %0d", outcome(converted, dropped),
             failures);
    convert(0, 3.0, RAMP, 0, NONE, NONE);
    $display("case miss: failures %0d", failures);
  endtask

  // A burst of captures while idle
  // The first is converted and MISS is raised for the rest. Spacing under a period puts them all in one
  // or two classifications.
  task automatic burst(input int edges, input realtime spacing);
    realtime t_capture;
    logic miss_before;
    if (done !== 1'b1) fail("not idle before a burst");
    @(negedge clk);
    #(0.2);
    t_capture = $realtime;
    comparator_mode = RAMP;
    miss_before = miss;
    clear_log();
    capture_width = spacing / 2;
    extra_count = 0;
    for (int i = 1; i < edges; i++) extras[extra_count++] = i * spacing;
    capture = 1'b1;
    for (int i = 0; i < extra_count; i++) begin
      #(t_capture + extras[i] - $realtime);
      capture = 1'b1;
    end
    capture_width = CAPTURE_WIDTH;
    finish_conversion(t_capture, first_edge_above(RAMP, 0, edge_zero(t_capture) - t_capture), miss_before);
    $display("case %0s: %0d captures %0.1f ns apart, code %0d, miss %b, failures %0d", label, edges, spacing,
             code, miss, failures);
    // Recover from a failed burst, so that the next one starts from idle
    while (done !== 1'b1 || dis !== 1'b0 || seen !== 1'b0 || hold !== 1'b0) @(negedge clk);
    clear_log();
  endtask

  function automatic string outcome(input logic converted, input logic dropped);
    outcome = converted ? "converted" : dropped ? "set late, dropped and flagged" : "flagged";
  endfunction

  // CAPTURE swept across DONE's rise
  task automatic case_sweep();
    realtime offset;
    int taken = 0;
    int flagged = 0;
    logic converted, dropped;
    label = "sweep";
    // From 1 ns before to 1 ns after, in 0.05 ns steps
    for (int i = -20; i <= 20; i++) begin
      offset = i * 0.05;
      sweep_point(offset, 0.1, converted, dropped);
      if (converted) taken++;
      else flagged++;
      $display("case sweep: capture %6.3f ns from DONE's rise %0s, failures %0d", offset,
               outcome(converted, dropped), failures);
    end
    $display("case sweep: %0d converted, %0d flagged, failures %0d", taken, flagged, failures);

    // Held high across DONE's rise
    sweep_point(-0.5, 1.0, converted, dropped);
    $display("case sweep: capture held high across the end of the reset cycles %0s, failures %0d",
             outcome(converted, dropped), failures);
    sweep_point(-2.0, 3 * PERIOD, converted, dropped);
    $display("case sweep: capture held high across DONE's rise %0s, failures %0d",
             outcome(converted, dropped), failures);
    convert(0, 1.5, RAMP, 0, NONE, NONE);

    // Two captures while idle, 0.2 ns and 3 ns apart
    capture_width = 0.1;
    convert(0, 0.5, RAMP, 0, 0.2, NONE);
    convert(0, 3.0, RAMP, 0, 0.2, NONE);    // a rising edge between them
    convert(0, 6.1, RAMP, 0, 0.2, NONE);    // a falling edge between them
    capture_width = CAPTURE_WIDTH;
    $display("case sweep: two captures 0.2 ns apart, failures %0d", failures);
    convert(0, 1.0, RAMP, 0, 3.0, NONE);    // a rising edge between them
    convert(0, 3.5, RAMP, 0, 3.0, NONE);    // a falling edge between them
    convert(0, 2.0, RAMP, 0, NONE, NONE);
    $display("case sweep: two captures 3 ns apart, failures %0d", failures);
    burst(3, 0.5);
  endtask

  // CAPTURE swept across accept's rise
  // From before accept rises to after accept_held has risen, in 0.02 ns steps, each capture after a
  // conversion of its own. With CAPTURE held 1 ns the set pulse bounds the late set, with 0.25 ns CAPTURE
  // itself. Then a capture just after the DONE that ends a recovery from RST_N.
  task automatic case_late();
    realtime widths[2] = '{CAPTURE_WIDTH, 0.25};
    int taken, dropped_count, flagged;
    logic converted, dropped;
    realtime offset, t_capture;
    label = "late";
    foreach (widths[w]) begin
      taken = 0;
      dropped_count = 0;
      flagged = 0;
      for (int i = -10; i <= $rtoi((HOLD_DELAY + 0.2) / 0.02 + 0.5); i++) begin
        offset = i * 0.02;
        sweep_point(offset, widths[w], converted, dropped);
        if (converted) taken++;
        else if (dropped) dropped_count++;
        else flagged++;
        $display("case late: capture %6.3f ns from accept's rise, %0.2f ns wide, %0s, failures %0d", offset,
                 widths[w], outcome(converted, dropped), failures);
      end
      $display("case late: %0.2f ns wide: %0d converted, %0d set late and dropped, %0d flagged, failures %0d",
               widths[w], taken, dropped_count, flagged, failures);
      if (dropped_count == 0) fail("no capture set the gate latch late");
    end

    // After a recovery
    convert(0, 1.5, RAMP, 0, NONE, NONE);
    reset_pulse(PERIOD, 0.0);
    #(0.2 - STEP);
    t_capture = $realtime;
    clear_log();
    capture = 1'b1;
    #(STEP);
    expect_bit("dis at a capture before accept_held's rise", dis, 1'b0);
    finish_dropped(t_capture, 0, 1'b0, 1'b0, 1'b0);
    $display("case late: a capture 0.2 ns after the DONE that ends a recovery was dropped, failures %0d",
             failures);
    convert(0, 1.5, RAMP, 0, NONE, NONE);
    $display("case late: %0d late sets of the gate latch, failures %0d", model.gate_latch.late_sets, failures);
  endtask

  // Bursts of captures while idle
  task automatic case_burst();
    label = "burst";
    burst(3, 0.5);
    burst(3, 2.5);
    burst(4, 0.5);
    burst(5, 0.5);
    burst(4, 2.5);
    convert(0, 2.0, RAMP, 0, NONE, NONE);
    $display("case burst: failures %0d", failures);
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
    // Gate latch set, before its sample, with a capture two cycles after the release
    launch(0.2, EDGE, 20);
    #(2.0);
    reset_pulse(1.7 * PERIOD, 1.0);
    convert(0, 1.0, RAMP, 0, NONE, NONE);
    $display("case reset: latch set, failures %0d", failures);
    // Gate latch sampled, before E0
    launch(0.2, EDGE, 20);
    #(e0_expected - 1.0 - $realtime);
    reset_pulse(0.8, 0.0);
    convert(0, 1.0, RAMP, 0, NONE, NONE);
    $display("case reset: latch sampled, failures %0d", failures);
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
    // A missed capture waiting for its classification is dropped
    launch(0.2, EDGE, 18);
    e0 = e0_expected;
    #(stop_edge(e0, 18) + 2 * PERIOD + 0.5 - $realtime);
    capture = 1'b1;
    #(PERIOD + 1.0);
    reset_pulse(0.6, 0.0);
    convert(0, 4.0, RAMP, 0, NONE, NONE);
    $display("case reset: missed capture before its classification, failures %0d", failures);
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
    clear_log();
    capture = 1'b1;
    #(STEP);
    expect_bit("dis after a capture in reset", dis, 1'b0);
    expect_bit("miss after a capture in reset", miss, 1'b0);
    #(PERIOD);
    expect_quiet("after a capture in reset");
    reset_pulse(PERIOD, 0.0);
    convert(0, 4.0, RAMP, 0, NONE, NONE);
    $display("case reset: capture in reset, failures %0d", failures);
  endtask

  // Run
  // +case=NAME runs one case after the power-up; all by default.
  string selected = "all";

  function automatic logic chosen(input string name);
    chosen = (selected == "all" || selected == name);
  endfunction

  initial begin : run
    string names[13];
    logic known;
    names = '{"all", "edges", "rounding", "falling", "overflow", "stuck_high", "iref_open", "miss", "sweep",
              "late", "burst", "reset", "power_up"};
    known = 1'b0;
    void'($value$plusargs("case=%s", selected));
    $display("dart_logic_bench: case %s", selected);
    foreach (names[i]) if (names[i] == selected) known = 1'b1;
    if (!known) fail($sformatf("no case named %s", selected));
    case_power_up();
    if (chosen("edges")) case_edges();
    if (chosen("rounding")) case_rounding();
    if (chosen("falling")) case_falling();
    if (chosen("overflow")) case_overflow();
    if (chosen("stuck_high")) case_stuck_high();
    if (chosen("iref_open")) case_iref_open();
    if (chosen("miss")) case_miss();
    if (chosen("sweep")) case_sweep();
    if (chosen("late")) case_late();
    if (chosen("burst")) case_burst();
    if (chosen("reset")) case_reset();
    #(10 * PERIOD);
    $display("dart_logic_bench: %0d conversions checked", conversions);
    $display("failures = %0d", failures);
    $display("unknown_outputs = %0d", unknown_outputs);
    $finish_and_return((failures != 0 || unknown_outputs != 0) ? 1 : 0);
  end

  // Watchdog
  // A bench that hangs prints no counts, so its run fails rather than reading as clean.
  initial begin
    #(WATCHDOG);
    $fatal(1, "dart_logic_bench: still running at %0.0f ns, %0d failures so far", $realtime, failures);
  end

endmodule
