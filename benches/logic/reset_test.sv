`timescale 1ns / 1ps

module reset_test;

  localparam real HALF = 3.333;

  logic       clk = 1'b0;
  logic       rst_n = 1'b1;
  logic [2:0] cmp = 3'b000;
  logic [2:0] trk, msb, lsb, hpre, cen;
  logic [1:0] pre;
  logic [4:0] d2u, d2d;
  logic [8:0] sel;
  logic [6:0] dout;
  logic       dvalid;

  ceres_control control (.*);

  always #HALF clk = !clk;

  // TRACE
  integer trace, edges = 0, seed = 20231;
  string  reset = "1";
  logic   pulsed = 1'b0;
  string  name = "start";

  function automatic string outputs();
    return $sformatf("%b %b %b %b %b %b %b %b %b %b %b", trk, msb, lsb, hpre, pre, d2u, d2d, sel, cen, dout, dvalid);
  endfunction

  // Lines are written 1 ns after an edge, once the flip-flops have settled and before cmp moves.
  always @(posedge clk) begin
    edges = edges + 1;
    reset = !rst_n ? "0" : pulsed ? "p" : "1";
    pulsed = 1'b0;
    #1 $fwrite(trace, "e %0d %s %s %0d - %s\n", edges, name, reset, cmp, outputs());
  end

  always @(negedge rst_n) begin
    pulsed = 1'b1;
    #0.5 $fwrite(trace, "a %0d %s 0 - - %s\n", edges, name, outputs());
  end

  // Random decisions move in every low phase.
  always @(negedge clk) cmp <= $urandom(seed) % 8;

  // RESET PLAN
  task automatic run(input int count);
    repeat (count) @(posedge clk);
  endtask

  // Asserts 1 ns into the low phase, or 2 ns into the high phase after the trace line, and releases 1 ns into
  // a low phase after hold edges; with no hold edges the reset is a pulse inside one low phase.
  task automatic assert_reset(input string segment, input bit high, input int hold);
    if (high) begin
      @(posedge clk);
      #2;
    end else begin
      @(negedge clk);
      #1;
    end
    name = segment;
    rst_n = 1'b0;
    if (hold > 0) begin
      run(hold);
      @(negedge clk);
    end
    #1 rst_n = 1'b1;
  endtask

  // Edge r below is the first edge after a release, so sample k is taken at r + 5 + 3k.
  initial begin
    string path;
    if (!$value$plusargs("trace=%s", path)) path = "reset_trace.txt";
    trace = $fopen(path, "w");
    if (trace == 0) $fatal(1, "cannot open %s", path);

    run(2);                                   // outputs unknown before the first reset
    assert_reset("power_on", 0, 3);
    run(42);
    assert_reset("lsb_phase", 1, 2);          // after r + 42: sample 11 in its LSB trials, sample 12 in its MSB trials
    run(20);
    assert_reset("conversion", 0, 1);         // after r + 19: sample 4 in its transfer cycle
    run(1);
    assert_reset("synchroniser", 0, 2);       // after r, inside the synchroniser
    run(9);
    assert_reset("pulse", 0, 0);              // after r + 8, sample 0 in its first LSB trial
    run(13);
    assert_reset("before_code", 1, 1);        // after r + 13, one edge before the first DVALID
    run(22);
    assert_reset("low_phase", 0, 4);          // after r + 21
    run(14);
    assert_reset("first_code", 1, 3);         // after r + 14, the first DVALID
    run(47);
    @(negedge clk);

    $fwrite(trace, "end %0d\n", edges);
    $fclose(trace);
    $finish;
  end

endmodule
