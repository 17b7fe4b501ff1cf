// Packs the control's ports into one input vector and two output vectors for ngspice's d_cosim.
module ceres_control_ng (
    input  logic [4:0]  ins,             // {cmp[2:0], rst_n, clk}
    output logic [22:0] outs_channel,    // {dvalid, dout, cen, hpre, lsb, msb, trk}
    output logic [20:0] outs_array       // {pre, sel, d2d, d2u}
);

  // The d_cosim shim of vlnggen shifts an int, so a vector wider than 31 bits loses its upper bits.
  logic [2:0] trk, msb, lsb, hpre, cen;
  logic [1:0] pre;
  logic [4:0] d2u, d2d;
  logic [8:0] sel;
  logic [6:0] dout;
  logic       dvalid;

  ceres_control control (
      .clk(ins[0]), .rst_n(ins[1]), .cmp(ins[4:2]),
      .trk, .msb, .lsb, .hpre, .pre, .d2u, .d2d, .sel, .cen, .dout, .dvalid
  );

  assign outs_channel = {dvalid, dout, cen, hpre, lsb, msb, trk};
  assign outs_array   = {pre, sel, d2d, d2u};

endmodule
