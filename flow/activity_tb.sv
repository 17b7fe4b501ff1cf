// Switching activity of the routed controller at 150 MHz, with random comparator decisions every cycle.
`timescale 1ns / 1ps

module activity_tb;

  localparam real PERIOD = 6.667;
  localparam int WARMUP = 36;       // cycles after reset, two schedule periods
  localparam int CYCLES = 360;      // cycles recorded

  logic       clk = 1'b0, rst_n = 1'b0;
  logic [2:0] cmp = 3'b000;
  logic [2:0] trk, msb, lsb, hpre, cen;
  logic [1:0] pre;
  logic [4:0] d2u, d2d;
  logic [8:0] sel;
  logic [6:0] dout;
  logic       dvalid;
  int         seed = 1, results = 0;

  ceres_control dut (.*);

  always #(PERIOD / 2) clk = !clk;

  // A decision leaves the SR latches 0.5 ns after the falling edge at the earliest.
  always @(negedge clk) cmp <= #0.5 3'($urandom(seed));

  always @(posedge clk)
    if (rst_n && dvalid) begin
      if ($isunknown(dout)) $fatal(1, "DOUT unknown at %t", $time);
      results++;
    end

  initial begin
    repeat (3) @(posedge clk);
    rst_n <= 1'b1;
    repeat (WARMUP) @(posedge clk);
    $dumpfile("activity.vcd");
    $dumpvars(0, dut);
    repeat (CYCLES) @(posedge clk);
    $dumpoff;
    if (results == 0) $fatal(1, "no result in %0d cycles", WARMUP + CYCLES);
    $display("%0d results in %0d cycles", results, CYCLES + WARMUP);
    $finish;
  end

endmodule
