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

  // SCHEDULE COUNTERS
  // Sample k is taken on channel k mod 3, three cycles after sample k - 1, and uses array k mod 2. Each channel
  // therefore steps through nine cycles a sample and changes array at every sample.
  logic [3:0] step [3], step_next [3];
  logic       array [3], array_next [3];

  always_comb
    for (int c = 0; c < 3; c++) begin
      step_next[c]  = (step[c] == 4'd8) ? 4'd0 : step[c] + 4'd1;
      array_next[c] = (step_next[c] == 4'd0) ? !array[c] : array[c];
    end

  // CHANNELS
  // CEN and the Hi bits of SEL reset to 1, so they are kept inverted in reset flops with an inverter to the
  // port, because the kit's set flop is about 0.3 ns slower from CLK to Q.
  logic [2:0] armed, active;
  logic [2:0] resting;              // comparator rests, CEN low
  logic [2:0] on_array;             // port 2 on a stage-2 array, Hi off
  logic [5:0] array_paths;          // Up and Down bits of SEL
  logic       result_valid, load;

  assign cen = ~resting;

  for (genvar c = 0; c < 3; c++) begin : port
    assign sel[3*c +: 3] = {array_paths[2*c +: 2], !on_array[c]};
  end

  // A channel arms on the step 0 that follows its pre-track cycle; channel 2 leaves reset at step 8 and passes
  // step 0 before it.
  logic [2:0] primed, arming;

  always_comb
    for (int c = 0; c < 3; c++) begin
      arming[c] = primed[c] && step_next[c] == 4'd0;
      active[c] = armed[c] || arming[c];
    end

  always_ff @(posedge clk or negedge rst_sync)
    if (!rst_sync) begin
      // Reset holds the cycle before channel 0's pre-track cycle, with every comparator evaluating, so sample 0
      // follows an evaluation and a rest of comparator 0 as every later sample does. Each channel is three
      // steps behind the one before and on the other array from the sample it takes next.
      step[0]      <= 4'd5;
      step[1]      <= 4'd2;
      step[2]      <= 4'd8;
      array[0]     <= 1'b1;
      array[1]     <= 1'b0;
      array[2]     <= 1'b0;
      armed        <= 3'b000;
      primed       <= 3'b000;
      trk          <= 3'b000;
      hpre         <= 3'b000;
      resting      <= 3'b000;
      on_array     <= 3'b000;
      array_paths  <= 6'd0;
      pre          <= 2'b00;    // the precharge window opens only on a rising PRE
      result_valid <= 1'b0;
      dvalid       <= 1'b0;
    end else begin
      result_valid <= load;
      dvalid       <= result_valid;

      for (int c = 0; c < 3; c++) begin
        step[c]  <= step_next[c];
        array[c] <= array_next[c];
        if (arming[c]) armed[c] <= 1'b1;
        if (step_next[c] == 4'd6) primed[c] <= 1'b1;

        // Every comparator keeps its evaluation pattern from reset on, so its first conversion starts from
        // the same internal state as every later one. Before its first sample a channel also tracks in step
        // 6 and takes that sample into the first trial, so its track cycle starts from a held residue and
        // its top plate rises only by the input's change, as before every later sample. The comparator rests
        // in that cycle too, so that no evaluation ends as the top plate opens.
        resting[c] <= step_next[c] == 4'd2 || step_next[c] == 4'd8 || (!primed[c] && step_next[c] == 4'd6);
        trk[c]     <= step_next[c] == 4'd8 || (!primed[c] && step_next[c] == 4'd6);
        hpre[c]    <= step_next[c] == 4'd8 || (!primed[c] && step_next[c] == 4'd6);

        if (!active[c]) begin
          on_array[c]           <= 1'b0;
          array_paths[2*c +: 2] <= 2'b00;
        end else begin
          on_array[c]           <= step_next[c] >= 4'd2 && step_next[c] <= 4'd7;
          array_paths[2*c]      <= step_next[c] >= 4'd2 && step_next[c] <= 4'd7 && !array_next[c];
          array_paths[2*c + 1]  <= step_next[c] >= 4'd2 && step_next[c] <= 4'd7 && array_next[c];

          if (step_next[c] == 4'd2) pre[array_next[c]] <= 1'b1;
          else if (step_next[c] >= 4'd3 && step_next[c] <= 4'd7) pre[array_next[c]] <= 1'b0;
        end
      end
    end

  // SAR NEXT STATES FOR EITHER DECISION
  logic [2:0] msb_above, msb_below, lsb_above, lsb_below;
  logic [4:0] units [2];            // Up, Down
  logic [4:0] units_above [2], units_below [2];
  logic [2:0] owner [2];            // channel whose decision the array takes

  assign units[0] = d2u;
  assign units[1] = d2d;

  always_comb begin
    for (int c = 0; c < 3; c++) begin
      msb_above[c] = msb[c];
      msb_below[c] = msb[c];
      lsb_above[c] = lsb[c];
      lsb_below[c] = lsb[c];

      // The first trial is on the bottom plates before the sampling edge and is held through step 0. A
      // channel's pre-track sample goes into it as well.
      if (step_next[c] == 4'd8 || step_next[c] == 4'd0 || (!primed[c] && step_next[c] == 4'd6)) begin
        {msb_above[c], lsb_above[c]} = 2'b10;
        {msb_below[c], lsb_below[c]} = 2'b10;
      end else if (armed[c] && step_next[c] == 4'd1) begin
        {msb_above[c], lsb_above[c]} = 2'b01;
        {msb_below[c], lsb_below[c]} = 2'b11;
      end else if (armed[c] && step_next[c] == 4'd2) begin
        lsb_above[c] = 1'b0;
        lsb_below[c] = 1'b1;
      end
    end

    // LSB trials on the array of each sample
    for (int a = 0; a < 2; a++) begin
      units_above[a] = units[a];
      units_below[a] = units[a];
      owner[a]       = 3'b000;
      for (int c = 0; c < 3; c++)
        if (armed[c] && array_next[c] == 1'(a)) begin
          if (step_next[c] == 4'd2) begin
            units_above[a] = 5'd0;
            units_below[a] = 5'd0;
          end else if (step_next[c] >= 4'd3 && step_next[c] <= 4'd7) begin
            units_above[a] = trial(units[a], step_next[c], 1'b1);
            units_below[a] = trial(units[a], step_next[c], 1'b0);
            owner[a][c]    = step_next[c] >= 4'd4;
          end
        end
    end
  end

  // DECISIONS
  // cmp settles 0.77 ns before the edge, so each decision picks between two precomputed next states right at
  // its register, in modules that synthesis keeps whole. Each array has two decision gates, each for two of
  // its four picks, which keeps each cmp line to seven loads.
  logic [2:0] msb_next, lsb_next;
  logic [4:0] units_next [2];
  logic [1:0] array_decision [2];

  for (genvar c = 0; c < 3; c++) begin : channel
    ceres_pick msb_pick (.decision(cmp[c]), .above(msb_above[c]), .below(msb_below[c]), .next(msb_next[c]));
    ceres_pick lsb_pick (.decision(cmp[c]), .above(lsb_above[c]), .below(lsb_below[c]), .next(lsb_next[c]));
  end

  for (genvar a = 0; a < 2; a++) begin : stage2
    // The unit of 1 is tried last and decided in the code alone.
    assign units_next[a][0] = units_below[a][0];
    for (genvar h = 0; h < 2; h++) begin : half
      ceres_decision decide (.cmp, .owner(owner[a]), .decision(array_decision[a][h]));
    end
    for (genvar u = 1; u < 5; u++) begin : unit
      ceres_pick pick (.decision(array_decision[a][(u - 1) / 2]), .above(units_above[a][u]),
                       .below(units_below[a][u]), .next(units_next[a][u]));
    end
  end

  always_ff @(posedge clk or negedge rst_sync)
    if (!rst_sync) begin
      msb <= 3'b000;
      lsb <= 3'b000;
      d2u <= 5'd0;
      d2d <= 5'd0;
    end else begin
      msb <= msb_next;
      lsb <= lsb_next;
      d2u <= units_next[0];
      d2d <= units_next[1];
    end

  // RESULT AND OUTPUT REGISTER
  // The result loads once a sample on a gated clock. DOUT loads a clock later on CLK with an enable, because
  // a second gate would add its delay to every DOUT line.
  logic [2:0] finishing;
  logic [5:0] upper;
  logic [6:0] result;
  logic       result_clk, last_decision;

  always_comb begin
    upper = 6'd0;
    for (int c = 0; c < 3; c++) begin
      finishing[c] = armed[c] && step_next[c] == 4'd8;
      if (finishing[c])
        upper = {msb[c], lsb[c], (array_next[c] ? d2d[4:1] : d2u[4:1])};
    end
    load = |finishing;
  end

  ceres_decision result_decision (.cmp, .owner(finishing), .decision(last_decision));
  ceres_clock_gate result_gate (.clk, .enable(load), .gated(result_clk));

  always_ff @(posedge result_clk or negedge rst_sync)
    if (!rst_sync) result <= 7'd0;
    else           result <= {upper, !last_decision};

  always_ff @(posedge clk or negedge rst_sync)
    if (!rst_sync)         dout <= 7'd0;
    else if (result_valid) dout <= result;

  // One LSB step: keep or drop the unit tried last cycle, then try the next one.
  function automatic logic [4:0] trial(input logic [4:0] state, input logic [3:0] now, input logic decision);
    logic [4:0] next;
    next = state;
    if (now >= 4'd4) next[3'(4'd8 - now)] = !decision;
    if (now <= 4'd7) next[3'(4'd7 - now)] = 1'b1;
    return next;
  endfunction

endmodule
