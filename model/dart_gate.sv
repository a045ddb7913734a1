// Dart-Stretch gate latch, behavioural
`timescale 1ns / 1ps

// The function of the hd-cell gate latch and its sampling flop in the edge path (dart_edge). The hold latch
// passes accept while CAPTURE is low and holds it while CAPTURE is high, HOLD_DELAY late at its output
// accept_held. A capture edge opens the set gate for PULSE, or until CAPTURE falls, and the latch sets at
// the first moment in that window at which accept_held is high: at the edge itself, or late if
// accept_held rises inside the window, as the cells do. A flop samples the latch at each falling clock
// edge and blocks the set gate while high. A rising clock edge clears the latch when the flop was high
// just before the edge; SEEN is that clear enable, held from the rising edge. RST_N low holds the latch
// and the flop clear. DIS is the latch; RST is on unless the latch, the flop or hold is high.
module dart_gate #(
    parameter realtime HOLD_DELAY = 0.4,   // dlxtn D to Q at ss_cold, kit SPICE netlist
    parameter realtime PULSE = 0.6         // set gate's edge pulse
) (
    input  logic capture,
    input  logic clk,
    input  logic rst_n,
    input  logic accept,
    input  logic hold,
    output logic accept_held,
    output logic gate,
    output logic seen,
    output logic dis,
    output logic rst
);

  logic held;                        // the hold latch's state, before its delay
  logic sampled;                     // the flop that samples the latch
  realtime edge_at = -1.0e9;         // the last capture edge

  // Late sets, for the testbench
  int late_sets = 0;
  realtime late_set_at = 0.0;

  // Power-up in the state that RST_N low holds, since a RST_N low from time 0 has no edge
  initial begin
    held = 1'b0;
    accept_held = 1'b0;
    gate = 1'b0;
    seen = 1'b0;
    sampled = 1'b0;
  end

  // Hold latch
  always @(capture, accept) if (capture !== 1'b1) held = accept;
  always @(held) accept_held <= #(HOLD_DELAY) held;

  // Set gate
  task automatic try_set();
    if (capture === 1'b1 && accept_held === 1'b1 && rst_n === 1'b1 && sampled !== 1'b1 && gate !== 1'b1
        && $realtime < edge_at + PULSE) begin
      gate <= 1'b1;
      if ($realtime > edge_at) begin
        late_sets++;
        late_set_at = $realtime;
        $display("dart_gate: %0.3f ns, set %0.3f ns after its capture edge", $realtime, $realtime - edge_at);
      end
    end
  endtask

  always @(posedge capture) begin
    edge_at = $realtime;
    try_set();
  end
  always @(posedge accept_held) try_set();

  // Sample
  // The kit flop samples the latch at each falling edge of the logic's clock; RST_N low holds it clear.
  always @(negedge clk) if (rst_n === 1'b1) sampled <= gate;
  always @(rst_n) if (rst_n !== 1'b1) sampled <= 1'b0;

  // Clear and reset
  // The clear gate's hold latch passes the sample while CLK is low and holds it from the rising edge, so
  // the edge after the falling edge that found the latch set, E0, clears it. The logic reads it as SEEN.
  always @(clk, sampled) if (clk !== 1'b1) seen = sampled;
  always @(posedge clk) if (seen === 1'b1) gate <= 1'b0;
  always @(rst_n) if (rst_n !== 1'b1) gate <= 1'b0;

  assign dis = gate;
  assign rst = ~(gate | sampled | hold);

endmodule
