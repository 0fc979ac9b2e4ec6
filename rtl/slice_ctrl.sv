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
  output logic        ready,
  output logic        boost,
  output logic        outer
);

  logic        en_meta, en_sync;
  logic        lo_q, hi_q;
  logic        on, converting, confirmed;
  logic [3:0]  timer;
  logic [15:1] level;
  logic        in_window, bias, locked, lock, step, up, down, confirm;

  // Synchronise en
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      en_meta <= 1'b0;
      en_sync <= 1'b0;
    end else begin
      en_meta <= en;
      en_sync <= en_meta;
    end

  // Register the window's decisions
  // Every state change is decoded from these copies alone. A decision that is still
  // resolving at the edge could otherwise be read one way by one flop and the other
  // way by the next, and split the phase.
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      lo_q <= 1'b0;
      hi_q <= 1'b0;
    end else begin
      lo_q <= lo;
      hi_q <= hi;
    end

  // Decode states
  // OFF has en_sync low, BIAS en_sync alone, CHARGE on and boost, SETTLE and
  // TRACK on and converting. While converting, a timer of 4 or more marks a
  // lockout: SETTLE counts 4 to 15, each lockout after ready 8 to 15, a lockout
  // before ready 10 to 15, the lockout while the window moves to its outer taps
  // 14 to 15, and the wrap to 0 ends it.
  assign in_window = !lo_q && !hi_q;
  assign bias      = !on;
  assign locked    = timer[3] || timer[2];
  assign lock      = converting && locked;
  assign step      = converting && !locked && !in_window;
  assign up        = step && lo_q;
  assign down      = step && !lo_q;
  assign confirm   = converting && !locked && !outer && in_window && timer[1:0] == 2'd3;

  // Sequence wake-up and track the rail
  // level is the slice count as a thermometer code, level[k] = (count > k), so
  // a step is a shift, the clamps at 1 and 16 come for free, and each slice
  // enable depends on one count bit only.
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      on         <= 1'b0;
      boost      <= 1'b0;
      converting <= 1'b0;
      outer      <= 1'b0;
      confirmed  <= 1'b0;
      timer      <= 4'd8;
      level      <= 15'h07ff;
    end else if (!en_sync) begin
      on         <= 1'b0;
      boost      <= 1'b0;
      converting <= 1'b0;
      outer      <= 1'b0;
      confirmed  <= 1'b0;
      timer      <= 4'd8;
    end else begin
      // End BIAS after 12 cycles
      // The timer runs 8 to 15 and 0 to 3, so it holds 4 through CHARGE and
      // SETTLE starts from there. SETTLE lasts 12 cycles because the window
      // reads the rail high for up to about 6 cycles after the CHARGE overshoot
      // has drained at ss_cold, and no such sample may step the count or count
      // towards ready.
      if (bias && timer == 4'd3)
        on <= 1'b1;

      // Charge until the first sample that is not low, then convert
      // Both phase bits follow the one registered decision. Any other
      // combination of them while on (from an upset, or a flop that
      // resolved late) leaves for SETTLE at the next edge.
      boost      <= bias ? timer == 4'd3 : boost && !converting && lo_q;
      converting <= on && (converting || !boost || !lo_q);

      // Step the count by +2 or -1
      // Written with the code's own order (level[k+1] <= level[k] <= level[k-2]),
      // which keeps the next-state logic to about 14 transistors a bit.
      level <= (level & ({15{!down}} | {1'b0, level[15:2]})) | ({15{up}} & {level[13:1], 2'b11});

      // Count BIAS, lockouts and in-window samples until ready
      // The timer holds once ready is up and no lockout runs, so that the
      // logic's supply charge does not follow a free-running count.
      // Lock out 6 cycles after a step before ready: after a +2 step from below
      // the window, the rail takes about 5 cycles to enter the inner window at
      // ss_cold, where the count rests least deep inside it.
      if (step)
        timer <= {1'b1, 1'b0, !confirmed, 1'b0};
      else if (confirm)
        timer <= 4'd14;
      else if (bias || lock || (converting && !confirmed && in_window))
        timer <= timer + 4'd1;

      // Move the window to its outer taps on the fourth in-window sample in a row
      // Lock out 2 cycles while the preamp gates move, and raise ready as the
      // lockout ends, so that no timer or tap runs in the record after ready.
      if (confirm)
        outer <= 1'b1;
      if (outer && lock && timer[2:0] == 3'd7)
        confirmed <= 1'b1;
    end

  // Drive outputs
  // Each enable is one gate of on, boost and its own count bit. on and boost
  // never move in opposite directions at one edge, and a step moves no other
  // input, so neither a phase change nor a step can glitch an enable.
  // ready falls with pd, a cycle before the slices and the converter's clock
  // stop, so that no code counts while the rail is discharged.
  assign pd         = !en_sync;
  assign ready      = confirmed && en_sync;
  assign bleed_hold = !converting;
  assign conv_en    = converting;
  assign slice_on   = {{15{on}} & (level | {15{boost}}), on};

endmodule
