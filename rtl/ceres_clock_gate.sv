// Clock gate after the kit's dlclkp: the enable passes a latch while CLK is low and is ANDed with CLK.
module ceres_clock_gate (
    input  logic clk,
    input  logic enable,    // settles before the rising edge that it admits
    output logic gated
);

  logic enable_latched;

  always_latch
    if (!clk) enable_latched = enable;

  assign gated = clk & enable_latched;

endmodule
