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
  output logic        boost
);

  logic        en_meta, en_sync;
  logic        on, converting, confirmed;
  logic [3:0]  timer;
  logic [15:1] level;
  logic        in_window, bias, lock, step, up, down;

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
  // OFF has en_sync low, BIAS en_sync alone, CHARGE on and boost, SETTLE and
  // TRACK on and converting. While converting, timer[3] marks a lockout: SETTLE
  // and each lockout after ready count 8 to 15, a lockout before ready 10 to 15,
  // the lockout as ready rises 12 to 15, and the wrap to 0 ends it.
  assign in_window = !lo && !hi;
  assign bias      = !on;
  assign lock      = converting && timer[3];
  assign step      = converting && !timer[3] && !in_window;
  assign up        = step && lo;
  assign down      = step && !lo;

  // Sequence wake-up and track the rail
  // level is the slice count as a thermometer code, level[k] = (count > k), so
  // a step is a shift, the clamps at 1 and 16 come for free, and each slice
  // enable depends on one count bit only.
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      on         <= 1'b0;
      boost      <= 1'b0;
      converting <= 1'b0;
      confirmed  <= 1'b0;
      timer      <= 4'd12;
      level      <= 15'h07ff;
    end else if (!en_sync) begin
      on         <= 1'b0;
      boost      <= 1'b0;
      converting <= 1'b0;
      confirmed  <= 1'b0;
      timer      <= 4'd12;
    end else begin
      // End BIAS after 12 cycles
      // The timer runs 12 to 15 and 0 to 7, so it reaches 8 for SETTLE.
      if (bias && timer == 4'd7) begin
        on    <= 1'b1;
        boost <= 1'b1;
      end

      // End CHARGE on the first sample that is not low
      if (boost && !lo) begin
        boost      <= 1'b0;
        converting <= 1'b1;
      end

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
      else if (bias || lock || (converting && !confirmed && in_window))
        timer <= timer + 4'd1;

      // Raise ready on the fourth in-window sample in a row
      // Lock out 4 cycles as ready rises: the window's gates move from the
      // inner to the outer taps then, and a sample taken meanwhile stepped the
      // count at ff_hot with the rail inside the outer window.
      if (converting && !timer[3] && !confirmed && in_window && timer[1:0] == 2'd3) begin
        confirmed <= 1'b1;
        timer     <= 4'd12;
      end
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
