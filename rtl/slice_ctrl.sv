// Slice count control

module slice_ctrl (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        en,
  input  logic        lo,
  input  logic        hi,
  output logic [15:0] slice_on,
  output logic        bleed_hold,
  output logic        pd,
  output logic        conv_en,
  output logic        ready
);

  logic       en_meta, en_sync;
  logic       run, charged, converting, tracking, lock;
  logic [4:0] timer;
  logic [3:0] level;
  logic       in_window, bias, charge, settle, track;
  logic       bias_done, settle_done, lock_done, step;

  // Synchronise en
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      en_meta <= 1'b0;
      en_sync <= 1'b0;
    end else begin
      en_meta <= en;
      en_sync <= en_meta;
    end

  // Decode states
  // The state bits are set one after another through a wake-up (run, charged,
  // converting, tracking) and all clear together, so pd, bleed_hold and conv_en
  // come from registers and a slice enable never glitches at a phase change.
  assign in_window = !lo && !hi;
  assign bias      = run && !charged;
  assign charge    = charged && !converting;
  assign settle    = converting && !tracking;
  assign track     = tracking;

  // Detect phase ends
  // Only the set bits of each end count are compared, because the timer is
  // cleared before it can reach a larger value with the same bits.
  assign bias_done   = bias && timer[3] && timer[1] && timer[0];
  assign settle_done = settle && (in_window || &timer);
  assign lock_done   = track && lock && timer[2] && timer[1] && timer[0];
  assign step        = track && !lock && !in_window;

  // Sequence wake-up and track the rail
  // level holds the slice count minus one, so 4 bits cover counts 1 to 16.
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      run        <= 1'b0;
      charged    <= 1'b0;
      converting <= 1'b0;
      tracking   <= 1'b0;
      lock       <= 1'b0;
      timer      <= 5'd0;
      level      <= 4'd7;
      ready      <= 1'b0;
    end else if (!en_sync) begin
      run        <= 1'b0;
      charged    <= 1'b0;
      converting <= 1'b0;
      tracking   <= 1'b0;
      lock       <= 1'b0;
      timer      <= 5'd0;
      ready      <= 1'b0;
    end else begin
      run <= 1'b1;
      if (bias_done) charged <= 1'b1;
      if (charge && !lo) converting <= 1'b1;
      if (settle_done) tracking <= 1'b1;
      if (step) lock <= 1'b1;
      if (lock_done) lock <= 1'b0;
      if (track && !lock && in_window && timer[1] && timer[0]) ready <= 1'b1;

      // Hold the timer once ready is up and no lockout runs, so that the
      // logic's supply charge no longer follows a binary count.
      if (!run || charge || bias_done || settle_done || lock_done || step)
        timer <= 5'd0;
      else if (!ready || lock)
        timer <= timer + 5'd1;

      if (step && lo)
        level <= (level[3] && level[2] && level[1]) ? 4'd15 : level + 4'd2;
      else if (step && level != 4'd0)
        level <= level - 4'd1;
    end

  // Drive outputs
  assign pd         = !run;
  assign bleed_hold = !converting;
  assign conv_en    = converting;

  always_comb
    for (int k = 0; k < 16; k++)
      slice_on[k] = charged && (!converting || level >= k);

endmodule
