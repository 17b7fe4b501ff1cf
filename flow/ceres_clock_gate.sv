// The kit's integrated clock gate, placed in the stead of the behavioural latch and AND of the same name.
module ceres_clock_gate (
    input  logic clk,
    input  logic enable,
    output logic gated
);

  sky130_fd_sc_hd__dlclkp_1 gate (.CLK(clk), .GATE(enable), .GCLK(gated));

endmodule
