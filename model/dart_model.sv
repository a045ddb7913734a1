// Dart-Stretch real-number model
`timescale 1ns / 1ps

// The ramp of the dual-slope stretcher, the comparator and the gate latch around the control logic
// itself. Currents, capacitances, start level, comparator and delays come from a parameter file
// (+model_parameters=FILE, or the PARAMETER_FILE parameter), one "name = value" a line in SI units, which
// the model bench writes from block simulations at one corner.
//
//   discharge   C_d(V) dV/dt = -I_d(V)    I_d(V) = sink_current   + sink_slope   (V - vstart)
//                                         C_d(V) = discharge_capacitance + discharge_capacitance_slope (V - vstart)
//   recharge    C_c(V) dV/dt = +I_c(V)    I_c(V) = source_current + source_slope (V - vstart)
//                                         C_c(V) = recharge_capacitance + recharge_capacitance_slope (V - vstart)
//   compare     at each rising CLK edge: high when V - vstart > comparator_offset + noise
//
// Both currents scale with IREF / reference_current. The discharge starts discharge_start_delay after the
// capture edge sets the gate latch and stops discharge_stop_delay after the clock edge that clears it; the
// recharge starts recharge_start_delay after the logic's CHG edge; a negative delay (the switch's charge
// injection carries RAMP ahead) is a step of RAMP at the edge, worth that time of recharge. The first
// conversion after power-up, from the settled idle, discharges history_shift longer than one back to back.
// The noise is the preamplifier's input-referred noise from .noise, an estimate: devices are silent in
// transient.
module dart_model #(
    parameter string PARAMETER_FILE = "",
    parameter int SEED = 1
) (
    input  real        vdd,
    input  real        iref,
    input  logic       clk,
    input  logic       capture,
    input  logic       rst_n,
    output logic [5:0] code,
    output logic       ovf,
    output logic       unf,
    output logic       done,
    output logic       miss,
    output logic       stop
);

  // Parameters from the file, SI units
  real vstart, sink_current, sink_slope, source_current, source_slope;
  real discharge_capacitance, discharge_capacitance_slope, recharge_capacitance, recharge_capacitance_slope;
  real comparator_offset, comparator_delay, comparator_noise;
  real discharge_start_delay, discharge_stop_delay, recharge_start_delay;
  real history_shift, reference_current;

  // Ramp state
  // Between switch events RAMP follows (charge + charge_slope x) dx/dt = net + net_slope x, x = V - vstart.
  real level;                       // RAMP at the segment's start, V
  realtime segment_start = 0.0;     // ns
  real net = 0.0, net_slope = 0.0;  // current into RAMP, A, and its slope, A/V
  real charge = 1.0, charge_slope = 0.0;   // capacitance, F, and its slope, F/V
  realtime crossing = -1.0;         // last rising crossing of VSTART, ns; -1 before the first

  localparam int COUNT = 17;
  real values[COUNT];
  bit found[COUNT];

  // Read the parameter file
  // Every name must appear once with a number; anything else stops the simulation, so a model never
  // runs on a half-read file.
  function automatic string name_of(input int index);
    case (index)
      0: name_of = "vstart";
      1: name_of = "sink_current";
      2: name_of = "sink_slope";
      3: name_of = "source_current";
      4: name_of = "source_slope";
      5: name_of = "discharge_capacitance";
      6: name_of = "recharge_capacitance";
      7: name_of = "comparator_offset";
      8: name_of = "comparator_delay";
      9: name_of = "comparator_noise";
      10: name_of = "discharge_start_delay";
      11: name_of = "discharge_stop_delay";
      12: name_of = "recharge_start_delay";
      13: name_of = "history_shift";
      14: name_of = "reference_current";
      15: name_of = "discharge_capacitance_slope";
      16: name_of = "recharge_capacitance_slope";
      default: name_of = "";
    endcase
  endfunction

  function automatic int index_of(input string name);
    index_of = -1;
    for (int i = 0; i < COUNT; i++) if (name_of(i) == name) index_of = i;
  endfunction

  task automatic read_parameters();
    string path, line, name, equals, rest;
    int file, items, index, number;
    real value;
    path = PARAMETER_FILE;
    void'($value$plusargs("model_parameters=%s", path));
    if (path == "") $fatal(1, "dart_model: no parameter file (+model_parameters=FILE)");
    file = $fopen(path, "r");
    if (file == 0) $fatal(1, "dart_model: cannot open parameter file %s", path);
    number = 0;
    while ($fgets(line, file) > 0) begin
      number++;
      name = "";
      items = $sscanf(line, "%s", name);
      if (items <= 0 || name.len() == 0 || name[0] == "#") continue;
      items = $sscanf(line, "%s %s %g%s", name, equals, value, rest);
      if (items != 3 || equals != "=")
        $fatal(1, "dart_model: %s line %0d is not 'name = number': %s", path, number, line);
      index = index_of(name);
      if (index < 0) $fatal(1, "dart_model: %s line %0d: unknown parameter %s", path, number, name);
      if (found[index]) $fatal(1, "dart_model: %s line %0d: %s given twice", path, number, name);
      values[index] = value;
      found[index] = 1'b1;
    end
    $fclose(file);
    for (int i = 0; i < COUNT; i++)
      if (!found[i]) $fatal(1, "dart_model: %s has no %s", path, name_of(i));

    vstart                = values[0];
    sink_current          = values[1];
    sink_slope            = values[2];
    source_current        = values[3];
    source_slope          = values[4];
    discharge_capacitance = values[5];
    recharge_capacitance  = values[6];
    comparator_offset     = values[7];
    comparator_delay      = values[8];
    comparator_noise      = values[9];
    discharge_start_delay = values[10];
    discharge_stop_delay  = values[11];
    recharge_start_delay  = values[12];
    history_shift         = values[13];
    reference_current     = values[14];
    discharge_capacitance_slope = values[15];
    recharge_capacitance_slope  = values[16];
    if (sink_current <= 0.0 || source_current <= 0.0 || discharge_capacitance <= 0.0
        || recharge_capacitance <= 0.0 || reference_current <= 0.0 || comparator_noise < 0.0
        || discharge_start_delay < 0.0 || discharge_stop_delay < 0.0
        || discharge_start_delay < history_shift)
      $fatal(1, "dart_model: %s: a current, capacitance, delay or noise is out of range", path);
    level = vstart;
  endtask

  initial read_parameters();

  // Control logic, and the edge path's gate latch with its sampling flop
  logic cmp = 1'b0;
  logic gate, accept, accept_held, seen, hold, chg, dis, rst;

  dart_ctrl control (
      .clk(clk), .capture(capture), .rst_n(rst_n), .cmp(cmp), .gate(gate), .accept_held(accept_held),
      .seen(seen), .accept(accept), .hold(hold), .chg(chg),
      .code(code), .ovf(ovf), .unf(unf), .done(done), .miss(miss), .stop(stop)
  );

  dart_gate gate_latch (
      .capture(capture), .clk(clk), .rst_n(rst_n), .accept(accept), .hold(hold),
      .accept_held(accept_held), .gate(gate), .seen(seen), .dis(dis), .rst(rst)
  );

  // Switch states at the ramp
  // Transport delays in ns; the reset switch opens with the discharge and closes at once with RST.
  logic discharging = 1'b0, charging = 1'b0, resetting = 1'b1;
  logic first_conversion = 1'b1;

  // The first conversion's history shift moves the reset switch's release with the discharge's start
  function automatic real start_delay();
    start_delay = discharge_start_delay - (first_conversion ? history_shift : 0.0);
  endfunction

  always @(dis) begin
    if (dis === 1'b1) discharging <= #(start_delay() * 1.0e9) 1'b1;
    else discharging <= #(discharge_stop_delay * 1.0e9) 1'b0;
  end
  always @(posedge discharging) first_conversion = 1'b0;
  real advance = 0.0;               // recharge time that a negative delay puts on RAMP at once, s
  always @(chg) begin
    if (chg === 1'b1 && recharge_start_delay < 0.0) begin
      advance = -recharge_start_delay;
      charging <= 1'b1;
    end else begin
      charging <= #((recharge_start_delay > 0.0 ? recharge_start_delay : 0.0) * 1.0e9) (chg === 1'b1);
    end
  end
  always @(rst) resetting <= #((rst === 1'b1 ? 0.0 : start_delay()) * 1.0e9) (rst === 1'b1);

  // Ramp

  function automatic real scale();
    scale = (iref > 0.0) ? iref / reference_current : 0.0;
  endfunction

  // Time from x0 to x in the current segment, s: the integral of C(u) / I(u) du
  function automatic real time_to(input real x0, input real x);
    real step;
    step = net_slope * (x - x0);
    if (net_slope == 0.0 || (step < 0.0 ? -step : step) < 1.0e-9 * (net < 0.0 ? -net : net))
      time_to = (charge * (x - x0) + charge_slope * (x * x - x0 * x0) / 2.0) / net;
    else
      time_to = charge_slope / net_slope * (x - x0)
                + (charge - charge_slope * net / net_slope) / net_slope
                  * $ln((net + net_slope * x) / (net + net_slope * x0));
  endfunction

  // RAMP at a time in the current segment: time_to inverted by bisection, towards the level at which
  // the current would vanish but never past it
  function automatic real ramp_at(input realtime when);
    real x0, near, far, middle, seconds, stall;
    x0 = level - vstart;
    seconds = (when - segment_start) * 1.0e-9;
    if (net == 0.0 || seconds <= 0.0) return level;
    far = x0 + (net > 0.0 ? 2.0 : -2.0);
    if (net_slope != 0.0) begin
      stall = -net / net_slope;
      if ((stall - x0) * (far - x0) > 0.0 && (stall - x0) / (far - x0) < 1.0) far = stall;
    end
    near = x0;
    for (int i = 0; i < 60; i++) begin
      middle = (near + far) / 2.0;
      if (time_to(x0, middle) < seconds) near = middle;
      else far = middle;
    end
    ramp_at = vstart + (near + far) / 2.0;
  endfunction

  // Time at which RAMP rises through vstart in the current segment, or -1
  function automatic realtime crossing_after();
    real x0;
    x0 = level - vstart;
    crossing_after = -1.0;
    if (x0 >= 0.0 || net + net_slope * x0 <= 0.0 || net <= 0.0) return crossing_after;
    crossing_after = segment_start + time_to(x0, 0.0) * 1.0e9;
  endfunction

  function automatic real source_at(input real x);
    source_at = (source_current + source_slope * x) * scale();
  endfunction

  always @(discharging, charging, resetting, iref) begin
    real x;
    level = resetting ? vstart : ramp_at($realtime);
    segment_start = $realtime;
    x = level - vstart;
    if (charging && !discharging && !resetting && advance > 0.0)
      level += advance * source_at(x) / (recharge_capacitance + recharge_capacitance_slope * x);
    advance = 0.0;
    net = 0.0;
    net_slope = 0.0;
    charge = recharge_capacitance;
    charge_slope = recharge_capacitance_slope;
    if (!resetting && discharging) begin
      net -= sink_current * scale();
      net_slope -= sink_slope * scale();
      charge = discharge_capacitance;
      charge_slope = discharge_capacitance_slope;
    end
    if (!resetting && charging) begin
      net += source_current * scale();
      net_slope += source_slope * scale();
    end
    if (!resetting && charging && !discharging) crossing = crossing_after();
  end

  // Comparator
  // It decides at each rising edge and holds its answer until the next one.
  int seed = SEED;
  real ramp = 0.0;
  always @(posedge clk) begin
    real noise;
    ramp = resetting ? vstart : ramp_at($realtime);
    noise = comparator_noise * $dist_normal(seed, 0, 1000000) * 1.0e-6;
    cmp <= #(comparator_delay * 1.0e9) (ramp - vstart > comparator_offset + noise);
  end

  // Supply range
  always @(vdd) if (vdd < 1.62 || vdd > 1.98)
    $warning("dart_model: VDD %0.3f V is outside 1.62 to 1.98 V, where the parameters hold", vdd);

endmodule
