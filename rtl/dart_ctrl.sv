// Dart-Stretch conversion control
`timescale 1ns / 1ps

module dart_ctrl (
    input  logic       clk,
    input  logic       capture,
    input  logic       rst_n,
    input  logic       cmp,
    input  logic       gate,
    input  logic       accept_held,
    input  logic       seen,
    output logic       accept,
    output logic       hold,
    output logic       chg,
    output logic [5:0] code,
    output logic       ovf,
    output logic       unf,
    output logic       done,
    output logic       miss,
    output logic       stop
);

  // Cycle counts
  localparam logic [4:0] RESET_CYCLES    = 5'd4;
  localparam logic [4:0] RECOVERY_CYCLES = 5'd22;  // 24 rising edges from RST_N, less the synchroniser's 2
  localparam logic [5:0] LAST_BELOW      = 6'd55;  // E56 found below: stop at E57
  localparam logic [5:0] FULL_SCALE      = 6'd56;
  localparam logic [5:0] UNDER_LIMIT     = 6'd6;   // a flip before E8

  // Reset synchroniser
  logic resetting;          // first stage: RST_N seen low, until the first rising edge after its release
  logic released;           // second stage: the reset of every other flop
  // Capture domain
  logic [1:0] arrivals;     // capture edges, taken or not, counted in Gray code
  logic accepted;           // the capture that found the gate latch clear found accept_held high
  // Falling clock domain
  // seen, the gate latch sampled at the falling edge, is the latch's clear enable in the edge path
  // (dart_edge), held there from the rising edge on, so the rising-edge flops here take the decision
  // that clears the latch at E0.
  logic charging;           // recharge enabled half a period after E0
  logic sample;             // the only flop that takes CMP
  // Rising clock domain
  logic idle;               // ready for a capture
  logic ready;              // idle with every capture classified
  logic converting;         // E0 to the stopping edge
  logic start;              // E0 of a capture taken in time
  logic taken;              // a conversion started, its capture not yet classified
  logic [1:0] arrivals_1, arrivals_2;
  logic [1:0] classified;   // captures classified, in Gray code
  logic [5:0] count;        // compare edges that found RAMP below
  logic last;               // count has reached LAST_BELOW
  logic [4:0] hold_count;   // cycles left with RST on

  // Reset synchroniser
  // RST_N clears both stages at once and every other flop through released; its release reaches them
  // at the second rising edge, so no counter splits on an edge near the release. A RST_N held low from
  // power-up has no edge, so both stages also clear on the clock while it is low.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      resetting <= 1'b1;
      released  <= 1'b0;
    end else begin
      resetting <= 1'b0;
      released  <= !resetting;
    end
  end

  // Gate control
  // The gate latch in the edge path takes a capture edge while accept is high, and is cleared by the
  // clock edge that finds seen high, so the latch is cleared exactly at the edge E0 at which the sequence
  // below starts. accept also stays low while a counted capture waits for its classification, because a
  // capture taken then would get the earlier one's classification. It uses the sampled count, so it
  // never moves at a capture edge, where the latch's enable must hold. It must be low at the latch
  // before E0 clears it, half a period after seen rises, so seen drives it through one gate.
  assign ready  = rst_n & idle & (arrivals_1 == classified);
  assign accept = ready & ~seen;
  assign done   = accept & (arrivals == classified);

  // Capture count
  // Every capture edge counts, taken or not. Gray code, so the clock domain never samples a count that
  // was not there. The count stops three ahead of the classified ones, so a burst of edges cannot wrap
  // it round to look like none; those past the third are misses anyway. classified is read across the
  // domains, and a stale value only stops the count early. RST_N held low from power-up has no edge, so
  // the clear is the registered released.
  always_ff @(posedge capture or negedge released) begin
    if (!released) arrivals <= 2'b00;
    else if (binary(arrivals) - binary(classified) != 2'd3) arrivals <= next_gray(arrivals);
  end

  function automatic logic [1:0] next_gray(input logic [1:0] value);
    next_gray = {value[0], ~value[1]};
  endfunction

  function automatic logic [1:0] binary(input logic [1:0] value);
    binary = {value[1], value[1] ^ value[0]};
  endfunction

  // Capture in time
  // The hold latch passes accept to the latch's set gate 0.2 to 0.4 ns late, so a capture just after
  // accept rises can set the latch inside its edge pulse and start the discharge late. Each capture edge
  // that finds the latch clear records whether accept_held was already high, and E0 starts a conversion
  // only for a capture that found it so; a capture on accept_held's own edge may go either way. The
  // latch clears at E0 itself, so seen also stops the record: a capture just after E0 must not
  // overwrite what E0 reads.
  always_ff @(posedge capture or negedge released) begin
    if (!released) accepted <= 1'b0;
    else if (!gate && !seen) accepted <= accept_held;
  end

  // Falling edge samples
  always_ff @(negedge clk or negedge released) begin
    if (!released) begin
      charging <= 1'b0;
      sample   <= 1'b0;
    end else begin
      charging <= converting;
      sample   <= cmp;
    end
  end

  // Classification of captures
  // A capture edge reaches arrivals_2 two rising edges after it came, by which time a capture that the
  // gate latch took in time has started its conversion (taken). Anything else is a miss, and so is every
  // capture but one when several arrive together.
  assign start = idle & seen & accepted;

  always_ff @(posedge clk or negedge released) begin : classify
    logic [1:0] pending;
    if (!released) begin
      arrivals_1 <= 2'b00;
      arrivals_2 <= 2'b00;
      classified <= 2'b00;
      taken      <= 1'b0;
      miss       <= 1'b0;
    end else begin
      arrivals_1 <= arrivals;
      arrivals_2 <= arrivals_1;
      pending = binary(arrivals_2) - binary(classified);
      if (start) taken <= 1'b1;
      if (pending != 2'd0) begin
        classified <= arrivals_2;
        taken      <= 1'b0;
        miss       <= pending != 2'd1 || !(taken || start);
      end
    end
  end

  // Sequence on rising edges
  // E0 is the first rising edge with seen high; at E1 (stop high) no sample is ready yet. A capture that
  // set the latch late is dropped at E0: the latch clears as usual, no STOP, CODE or flag changes, and the
  // reset cycles follow at once.
  // sample has half a period to reach these flops, so it drives only the stop itself: converting, code
  // and the flags. The count runs on through the stopping edge and the reset cycles are loaded at E0.
  assign last = count == LAST_BELOW;

  always_ff @(posedge clk or negedge released) begin
    if (!released) begin
      idle       <= 1'b0;
      converting <= 1'b0;
      stop       <= 1'b0;
      count      <= 6'd0;
      hold_count <= RECOVERY_CYCLES;
      code       <= 6'd0;
      ovf        <= 1'b0;
      unf        <= 1'b0;
    end else begin
      if (idle) begin
        // Start at E0, or drop a late capture
        if (start) begin
          idle       <= 1'b0;
          converting <= 1'b1;
          stop       <= 1'b1;
          count      <= 6'd0;
          hold_count <= RESET_CYCLES;
        end else if (seen) begin
          idle       <= 1'b0;
          hold_count <= RESET_CYCLES;
        end
      end else if (converting) begin
        // Count or stop
        stop <= 1'b0;
        if (!stop) begin
          count <= count + 6'd1;
          if (sample || last) begin
            converting <= 1'b0;
            code       <= sample ? count : FULL_SCALE;
            ovf        <= !sample;
            unf        <= sample && count <= UNDER_LIMIT;
          end
        end
      end else begin
        // Reset and recovery
        if (hold_count == 5'd1) idle <= 1'b1;
        else hold_count <= hold_count - 5'd1;
      end
    end
  end

  // Switch controls
  // hold keeps the reset switch open while a conversion is in progress, from E0 to the stopping edge;
  // the latch opens it from the capture to E0 and seen from the falling edge before E0 to the falling
  // edge after it, in the edge path. Both drop at once when RST_N falls.
  assign hold = rst_n & converting;
  assign chg  = rst_n & charging & converting;

endmodule
