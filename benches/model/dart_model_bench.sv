// Dart-Stretch model bench
`timescale 1ns / 1ps

// Converts each interval of a list (+intervals=FILE, one interval in ns a line) and prints one line a
// conversion with its code, flags, E0 and the time at which RAMP crossed back over VSTART.
module dart_model_bench;

  localparam realtime PERIOD = 6.25;
  localparam realtime HALF = PERIOD / 2;
  localparam realtime CAPTURE_WIDTH = 1.0;
  localparam int DONE_TIMEOUT_CYCLES = 100;

  real vdd = 1.8;
  real iref = 10.0e-6;
  logic clk = 1'b0;
  logic capture = 1'b0;
  logic rst_n = 1'b0;
  logic [5:0] code;
  logic ovf, unf, done, miss, stop;

  dart_model model (
      .vdd(vdd), .iref(iref), .clk(clk), .capture(capture), .rst_n(rst_n),
      .code(code), .ovf(ovf), .unf(unf), .done(done), .miss(miss), .stop(stop)
  );

  // Clock: rising edges at odd multiples of HALF
  always #(HALF) clk = ~clk;

  // Wait for DONE, or stop the run
  task automatic wait_done();
    fork : waiting
      wait (done === 1'b1);
      begin
        #(DONE_TIMEOUT_CYCLES * PERIOD);
        $fatal(1, "dart_model_bench: DONE stayed low for %0d cycles", DONE_TIMEOUT_CYCLES);
      end
    join_any
    disable waiting;
  endtask

  // One conversion with E0 at least two periods ahead
  task automatic convert(input real interval);
    realtime e0, at;
    int edge_index;
    edge_index = $rtoi($ceil(($realtime + interval + 2.0 * PERIOD - HALF) / PERIOD));
    e0 = HALF + edge_index * PERIOD;
    at = e0 - interval;
    #(at - $realtime);
    capture = 1'b1;
    #(CAPTURE_WIDTH);
    capture = 1'b0;
    @(posedge clk);
    @(posedge clk);
    wait_done();
    $display("conversion interval_ns=%0.6f code=%0d ovf=%b unf=%b miss=%b e0_ns=%0.6f crossing_ns=%0.6f",
             interval, code, ovf, unf, miss, e0, model.crossing);
  endtask

  initial begin
    string path;
    int file, count, items;
    real interval;
    void'($value$plusargs("vdd=%g", vdd));
    void'($value$plusargs("iref=%g", iref));
    if (!$value$plusargs("intervals=%s", path)) $fatal(1, "dart_model_bench: no +intervals=FILE");
    file = $fopen(path, "r");
    if (file == 0) $fatal(1, "dart_model_bench: cannot open %s", path);

    // Reset, then wait for the recovery
    #(2 * PERIOD);
    rst_n = 1'b1;
    wait_done();

    count = 0;
    while (!$feof(file)) begin
      items = $fscanf(file, "%g\n", interval);
      if (items != 1) begin
        if ($feof(file)) break;
        $fatal(1, "dart_model_bench: %s line %0d is not an interval in ns", path, count + 1);
      end
      convert(interval);
      count++;
    end
    $fclose(file);
    $display("conversions = %0d", count);
    $finish;
  end

endmodule
