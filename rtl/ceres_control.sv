// Conversion control of the two-step SAR ADC: sequencer, SAR registers, Up/Down rotation and output register.
module ceres_control (
    input  logic       clk,
    input  logic       rst_n,
    input  logic [2:0] cmp,    // 1 = port 1 above port 2
    output logic [2:0] trk,
    output logic [2:0] msb,
    output logic [2:0] lsb,
    output logic [2:0] hpre,
    output logic [1:0] pre,    // Up = 0
    output logic [4:0] d2u,    // 1 = unit moved to VSS
    output logic [4:0] d2d,
    output logic [8:0] sel,    // comparator-major: Hi, Up, Down
    output logic [2:0] cen,
    output logic [6:0] dout,
    output logic       dvalid
);

  // RESET SYNCHRONISER
  logic rst_meta, rst_sync;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) {rst_sync, rst_meta} <= 2'b00;
    else        {rst_sync, rst_meta} <= {rst_meta, 1'b1};

  // SCHEDULE COUNTER
  // Sample k is taken at cycle 3k on channel k mod 3 and uses array k mod 2, so the pattern repeats every 18 cycles.
  logic [4:0] cycle, cycle_next;

  assign cycle_next = (cycle == 5'd17) ? 5'd0 : cycle + 5'd1;

  function automatic logic [3:0] step_of(input logic [4:0] count, input int channel);
    logic [5:0] offset;
    offset = (6'(count) + 6'd18 - 6'(3 * channel)) % 6'd18;
    return 4'(offset % 6'd9);
  endfunction

  function automatic logic array_of(input logic [4:0] count, input int channel);
    logic [5:0] start;
    start = (6'(count) + 6'd18 - 6'(step_of(count, channel))) % 6'd18;
    return (start / 6'd3) % 6'd2 == 6'd1;
  endfunction

  logic [3:0] step_next [3];
  logic       array_next [3];

  logic track_next;                 // some channel tracks in the next cycle

  always_comb begin
    for (int c = 0; c < 3; c++) begin
      step_next[c]  = step_of(cycle_next, c);
      array_next[c] = array_of(cycle_next, c);
    end
    track_next = step_next[0] == 4'd8 || step_next[1] == 4'd8 || step_next[2] == 4'd8;
  end

  // CHANNELS
  logic [2:0] armed;
  logic [6:0] result, code;
  logic       result_valid, load;

  always_ff @(posedge clk or negedge rst_sync)
    if (!rst_sync) begin
      // Reset holds the cycle before channel 0's track cycle, with every comparator evaluating, so sample 0
      // follows an evaluation and a rest of comparator 0 as every later sample does.
      cycle        <= 5'd16;
      armed        <= 3'b000;
      trk          <= 3'b111;
      hpre         <= 3'b111;
      msb          <= 3'b000;
      lsb          <= 3'b000;
      cen          <= 3'b111;
      sel          <= 9'b001_001_001;
      pre          <= 2'b00;    // the precharge window opens only on a rising PRE
      d2u          <= 5'd0;
      d2d          <= 5'd0;
      result_valid <= 1'b0;
      dvalid       <= 1'b0;
    end else begin
      cycle        <= cycle_next;
      result_valid <= load;
      dvalid       <= result_valid;

      for (int c = 0; c < 3; c++) begin
        logic active, array;
        active = armed[c] || step_next[c] == 4'd0;
        array  = array_next[c];
        if (step_next[c] == 4'd0) armed[c] <= 1'b1;

        // Every comparator keeps its evaluation pattern from reset on, so its first conversion starts from
        // the same internal state as every later one.
        cen[c] <= !(step_next[c] == 4'd2 || step_next[c] == 4'd8);

        // A channel that has not taken a sample yet tracks, except in another channel's track cycle, so that
        // no idle channel loads the input when a sample is taken.
        if (!active) begin
          trk[c]  <= step_next[c] == 4'd8 || !track_next;
          hpre[c] <= step_next[c] == 4'd8 || !track_next;
          sel[3*c +: 3] <= 3'b001;
        end else begin
          trk[c]  <= step_next[c] == 4'd8;
          hpre[c] <= step_next[c] == 4'd8;
          sel[3*c]     <= !(step_next[c] >= 4'd2 && step_next[c] <= 4'd7);
          sel[3*c + 1] <= step_next[c] >= 4'd2 && step_next[c] <= 4'd7 && !array;
          sel[3*c + 2] <= step_next[c] >= 4'd2 && step_next[c] <= 4'd7 && array;

          // MSB trials, decisions read at the next edge
          case (step_next[c])
            4'd0: begin msb[c] <= 1'b1;    lsb[c] <= 1'b0; end
            4'd1: begin msb[c] <= !cmp[c]; lsb[c] <= 1'b1; end
            4'd2: lsb[c] <= !cmp[c];
            default: ;
          endcase

          // LSB trials on the array of this sample
          if (step_next[c] == 4'd2) begin
            if (array) begin pre[1] <= 1'b1; d2d <= 5'd0; end
            else       begin pre[0] <= 1'b1; d2u <= 5'd0; end
          end else if (step_next[c] >= 4'd3 && step_next[c] <= 4'd7) begin
            if (array) begin
              pre[1] <= 1'b0;
              d2d    <= trial(d2d, step_next[c], cmp[c]);
            end else begin
              pre[0] <= 1'b0;
              d2u    <= trial(d2u, step_next[c], cmp[c]);
            end
          end
        end
      end
    end

  // RESULT AND OUTPUT REGISTER
  // Each loads once a sample, so both run on gated clocks: the result when a channel finishes, DOUT a clock later.
  logic result_clk, dout_clk;

  always_comb begin
    load = 1'b0;
    code = 7'd0;
    for (int c = 0; c < 3; c++)
      if (armed[c] && step_next[c] == 4'd8) begin
        load = 1'b1;
        code = {msb[c], lsb[c], (array_next[c] ? d2d[4:1] : d2u[4:1]), !cmp[c]};
      end
  end

  ceres_clock_gate result_gate (.clk, .enable(load), .gated(result_clk));
  ceres_clock_gate dout_gate (.clk, .enable(result_valid), .gated(dout_clk));

  always_ff @(posedge result_clk or negedge rst_sync)
    if (!rst_sync) result <= 7'd0;
    else           result <= code;

  always_ff @(posedge dout_clk or negedge rst_sync)
    if (!rst_sync) dout <= 7'd0;
    else           dout <= result;

  // One LSB step: keep or drop the unit tried last cycle, then try the next one.
  function automatic logic [4:0] trial(input logic [4:0] state, input logic [3:0] step, input logic decision);
    logic [4:0] next;
    next = state;
    if (step >= 4'd4) next[3'(4'd8 - step)] = !decision;
    if (step <= 4'd7) next[3'(4'd7 - step)] = 1'b1;
    return next;
  endfunction

endmodule
