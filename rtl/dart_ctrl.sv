// Dart-Stretch conversion control
`timescale 1ns / 1ps

module dart_ctrl (
    input  logic       clk,
    input  logic       capture,
    input  logic       rst_n,
    input  logic       cmp,
    output logic       dis,
    output logic       chg,
    output logic       rst_off,
    output logic [5:0] code,
    output logic       ovf,
    output logic       unf,
    output logic       done,
    output logic       miss,
    output logic       stop
);

  // Cycle counts
  localparam logic [4:0] RESET_CYCLES    = 5'd4;
  localparam logic [4:0] RECOVERY_CYCLES = 5'd24;
  localparam logic [5:0] LAST_BELOW      = 6'd55;  // E56 found below: stop at E57
  localparam logic [5:0] FULL_SCALE      = 6'd56;
  localparam logic [5:0] UNDER_LIMIT     = 6'd6;   // a flip before E8

  // Capture domain
  logic armed;        // discharge armed by CAPTURE
  // Rising clock domain
  logic idle;         // ready for a capture
  logic started;      // E0 passed: discharge over
  logic stopped;      // conversion ended: holds armed clear
  logic converting;   // E0 to the stopping edge
  logic resetting;    // RST_N seen low, until the first rising edge after it
  logic [5:0] count;  // compare edges that found RAMP below
  logic [4:0] hold;   // cycles left with RST on
  // Falling clock domain
  logic seen;         // armed seen by a falling edge
  logic charging;     // recharge enabled half a period after E0
  logic sample;       // the only flop that takes CMP

  // Done and accept
  // A capture is taken when DONE is high; the same level decides MISS.
  assign done = rst_n & idle & ~armed;

  // Arm on capture
  // The capture flops clear from registered signals: RST_N held low from power-up has no edge,
  // but the first rising clock edge under it sets stopped and resetting.
  always_ff @(posedge capture or posedge stopped) begin
    if (stopped) armed <= 1'b0;
    else if (done) armed <= 1'b1;
  end

  // Missed capture
  always_ff @(posedge capture or posedge resetting) begin
    if (resetting) miss <= 1'b0;
    else miss <= ~done;
  end

  // Falling edge samples
  always_ff @(negedge clk or negedge rst_n) begin
    if (!rst_n) begin
      seen     <= 1'b0;
      charging <= 1'b0;
      sample   <= 1'b0;
    end else begin
      seen     <= armed;
      charging <= converting;
      sample   <= cmp;
    end
  end

  // Sequence on rising edges
  // E0 is the first rising edge with seen high; at E1 (stop high) no sample is ready yet.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      // started is set, not cleared, so that DIS can only fall
      idle       <= 1'b0;
      started    <= 1'b1;
      stopped    <= 1'b1;
      converting <= 1'b0;
      resetting  <= 1'b1;
      stop       <= 1'b0;
      count      <= 6'd0;
      hold       <= RECOVERY_CYCLES;
      code       <= 6'd0;
      ovf        <= 1'b0;
      unf        <= 1'b0;
    end else begin
      resetting <= 1'b0;
      if (idle) begin
        // Start at E0
        if (seen) begin
          idle       <= 1'b0;
          started    <= 1'b1;
          converting <= 1'b1;
          stop       <= 1'b1;
          count      <= 6'd0;
        end
      end else if (converting) begin
        // Count or stop
        stop <= 1'b0;
        if (!stop) begin
          if (sample || count == LAST_BELOW) begin
            converting <= 1'b0;
            stopped    <= 1'b1;
            hold       <= RESET_CYCLES;
            code       <= sample ? count : FULL_SCALE;
            ovf        <= !sample;
            unf        <= sample && count <= UNDER_LIMIT;
          end else begin
            count <= count + 6'd1;
          end
        end
      end else begin
        // Reset and recovery
        // Armed is released a cycle before DONE rises, so a capture never meets a clearing flop.
        if (hold == 5'd2) stopped <= 1'b0;
        if (hold == 5'd1) begin
          idle    <= 1'b1;
          started <= 1'b0;
        end else begin
          hold <= hold - 5'd1;
        end
      end
    end
  end

  // Switch controls
  // Each term moves alone or all move the same way, so no output glitches. The reset switch is driven
  // by its off state, so a logic output that starts low, as in ngspice's operating point, holds RAMP at
  // VSTART. The complements for the switches are made at the analog side, from these same signals.
  assign dis     = rst_n & armed & ~started;
  assign chg     = rst_n & charging & converting;
  assign rst_off = rst_n & armed & ~stopped;

endmodule
