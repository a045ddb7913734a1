// Dart-Stretch gate latch, behavioural
`timescale 1ns / 1ps

// The function of the hd-cell gate latch of the top level, with no delay: a capture edge sets it when
// accept was high just before the edge, a clock edge clears it when e0_enable was high just before the
// edge, and RST_N low holds it clear. DIS is the latch; RST is on unless the latch or hold is high.
module dart_gate (
    input  logic capture,
    input  logic clk,
    input  logic rst_n,
    input  logic accept,
    input  logic e0_enable,
    input  logic hold,
    output logic gate,
    output logic dis,
    output logic rst
);

  initial gate = 1'b0;

  // Set, clear and reset
  always @(posedge capture) if (accept === 1'b1 && rst_n === 1'b1) gate <= 1'b1;
  always @(posedge clk) if (e0_enable === 1'b1) gate <= 1'b0;
  always @(rst_n) if (rst_n !== 1'b1) gate <= 1'b0;

  assign dis = gate;
  assign rst = ~(gate | hold);

endmodule
