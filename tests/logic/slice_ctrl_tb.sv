// Slice control test

`timescale 1ns/1ps

`ifdef GATES
`include "slice_ctrl_flops.svh"
`else
`define FLOP_STATE {dut.en_meta, dut.en_sync, dut.lo_q, dut.hi_q, dut.on, dut.boost, \
  dut.converting, dut.outer, dut.confirmed, dut.timer, dut.level}
`define ON_Q dut.on
`define BOOST_Q dut.boost
`define CONVERTING_Q dut.converting
`define LO_Q dut.lo_q
`endif

// The same bench compiles against the RTL, or with GATES defined against the gate netlist and the
// kit's cell models; for the gates, tests/test_slice_ctrl.py writes slice_ctrl_flops.svh with the
// flops' Q pins. The window's decisions change 0.1 ns after the falling edge of clk unless a case
// moves them to the rising edge, and each edge is observed 1 ns after it.
module slice_ctrl_tb;

  localparam real PERIOD = 5.0;
  localparam int  RECORD = 48;
  localparam int  RESET_COUNT = 12;
  localparam int  EDGE_CASES = 400;

  // Edges of a wake-up, counted from the first edge that samples en high
  // The first edge that samples lo low is LO_LOW, so the registered lo is 0 from there and CHARGE
  // ends at the edge after it. SETTLE then holds 12 edges and TRACK takes 4 in-window samples.
  localparam int PD_LOW = 2;
  localparam int CHARGE_START = PD_LOW + 12;
  localparam int LO_LOW = 24;
  localparam int CONVERT = LO_LOW + 1;
  localparam int OUTER = CONVERT + 12 + 4;

  localparam int OFF = 0, BIAS = 1, CHARGE = 2, CONV = 3, ILLEGAL = 4, UNKNOWN = 5;

  logic        clk = 1'b0, rst_n = 1'b0, en = 1'b0, lo = 1'b0, hi = 1'b0;
  wire  [15:0] slice_on;
  wire         bleed_hold, pd, conv_en, ready, boost, outer;

  slice_ctrl dut (.clk, .rst_n, .en, .lo, .hi, .slice_on, .bleed_hold, .pd, .conv_en, .ready,
                  .boost, .outer);

  // Every output as one net
  // Icarus 13 reads $isunknown of a concatenation of nets as 1 even when every bit is known, so
  // the bench tests this net instead.
  wire [21:0] outputs = {slice_on, bleed_hold, pd, conv_en, ready, boost, outer};

  always #(PERIOD / 2) clk = ~clk;

  // Stop a bench that hangs; without its summary line the run counts as failed
  initial begin
    #20000;
    $display("slice_ctrl test: watchdog expired at %0t", $time);
    $finish;
  end

  // Checks

  int    checks = 0, failed = 0, case_checks, case_failed;
  string case_name;

  task automatic check(input bit ok, input string what);
    checks++;
    case_checks++;
    if (!ok) begin
      failed++;
      case_failed++;
      $display("  FAIL %s: %s", case_name, what);
    end
  endtask

  task automatic begin_case(input string name);
    case_name = name;
    case_checks = 0;
    case_failed = 0;
    $display("%s", name);
  endtask

  task automatic end_case;
    $display("%s: %s (%0d checks, %0d failed)", case_name, case_failed ? "FAIL" : "pass",
             case_checks, case_failed);
  endtask

  // Observe the outputs
  // The phase comes from on (slice_on[0]), boost and conv_en; each legal phase also fixes
  // bleed_hold, the slice enables and ready. The count is read from the enables in SETTLE and
  // TRACK.

  function automatic bit is_thermometer(input logic [15:0] s);
    return s[0] && ((s & (s + 16'd1)) == 16'd0);
  endfunction

  function automatic int phase_now;
    logic on;
    on = slice_on[0];
    if ($isunknown(outputs))
      return UNKNOWN;
    if (!on && !boost && !conv_en && slice_on == 16'h0000 && bleed_hold && !ready)
      return pd ? OFF : BIAS;
    if (on && boost && !conv_en && slice_on == 16'hffff && bleed_hold && !ready && !outer)
      return CHARGE;
    if (on && !boost && conv_en && is_thermometer(slice_on) && !bleed_hold && (!ready || outer))
      return CONV;
    return ILLEGAL;
  endfunction

  function automatic string phase_name(input int p);
    case (p)
      OFF:     return "OFF";
      BIAS:    return "BIAS";
      CHARGE:  return "CHARGE";
      CONV:    return "SETTLE/TRACK";
      ILLEGAL: return "ILLEGAL";
      default: return "UNKNOWN";
    endcase
  endfunction

  function automatic string outputs_now;
    return $sformatf("on=%b boost=%b conv_en=%b bleed_hold=%b pd=%b outer=%b ready=%b slice_on=%b",
                     slice_on[0], boost, conv_en, bleed_hold, pd, outer, ready, slice_on);
  endfunction

  // Record of one wake-up, indexed by edge
  int      edge_n;
  int      rec_phase [0:RECORD];
  int      rec_count [0:RECORD];
  logic    rec_outer [0:RECORD];
  logic    rec_ready [0:RECORD];
  logic    rec_pd    [0:RECORD];
  logic [2:0] rec_bits [0:RECORD];
  logic [15:0] rec_slice [0:RECORD];
  string   rec_text  [0:RECORD];

  task automatic record;
    if (edge_n > RECORD)
      return;
    rec_phase[edge_n] = phase_now();
    rec_count[edge_n] = $countones(slice_on);
    rec_outer[edge_n] = outer;
    rec_ready[edge_n] = ready;
    rec_pd[edge_n]    = pd;
    rec_bits[edge_n]  = {slice_on[0], boost, conv_en};
    rec_slice[edge_n] = slice_on;
    rec_text[edge_n]  = outputs_now();
  endtask

  // Drive one edge
  // lo and hi change 0.1 ns after the falling edge. With x_at_edge, lo is 1'bx from 0.2 ns before
  // the rising edge to 0.2 ns after it and 0 from then on: a decision still resolving as it is
  // captured. A forced split of the phase bits is applied 0.5 ns after edge force_edge and
  // released so that the control decodes it at the next edge (see case 2).

  int   force_edge = -1;
  logic force_boost, force_converting;

  // A registered lo that resolves one way is forced on its flop's output just after the edge
  // resolve_edge, and released as the split is (see case 3b)
  int   resolve_edge = -1;
  logic resolve_value;

  logic en_value = 1'b0;

  task automatic step(input logic lo_value, input logic hi_value, input bit x_at_edge = 1'b0);
    @(negedge clk);
    #0.1;
    en = en_value;
    lo = lo_value;
    hi = hi_value;
`ifndef GATES
    if (force_edge >= 0 && edge_n == force_edge) release_split();
    if (resolve_edge >= 0 && edge_n == resolve_edge) release `LO_Q;
`endif
    if (x_at_edge) begin
      #(PERIOD / 2 - 0.3);
      lo = 1'bx;
    end
    @(posedge clk);
    edge_n++;
    if (x_at_edge) begin
      #0.2;
      lo = 1'b0;
      if (edge_n == resolve_edge) force `LO_Q = resolve_value;
      #0.3;
    end else
      #0.5;
`ifdef GATES
    if (force_edge >= 0 && edge_n == force_edge + 1) release_split();
    if (resolve_edge >= 0 && edge_n == resolve_edge + 1) release `LO_Q;
`endif
    if (edge_n == force_edge) apply_split();
    #0.5;
    record();
  endtask

  // Force a split of the phase bits
  // RTL: on, boost and converting are variables. Each is forced just after the edge and released
  // before the next one; a released variable keeps its forced value until its flop's next
  // assignment, so the control decodes the split at that edge as if the flops held it.
  // Gates: the flops are found by their output nets. Yosys names a flop's Q net after its
  // register, or after the port that the register drives unchanged once it merges the two
  // (conv_en for converting, slice_on[0] for on). The pytest finds the one flop whose Q pin is on
  // such a net for each of on, boost and converting, and names the net in slice_ctrl_flops.svh.
  // Forcing the net is all that the next-state logic sees, so the nets are forced from just
  // after the edge to just after the next one, where the flops load their next state from the
  // split, and are then released to the flops' own outputs.

  task automatic apply_split;
    force `ON_Q = 1'b1;
    force `BOOST_Q = force_boost;
    force `CONVERTING_Q = force_converting;
  endtask

  task automatic release_split;
    release `ON_Q;
    release `BOOST_Q;
    release `CONVERTING_Q;
  endtask

  // Force one split at the end of CHARGE and check the way out
  task automatic split_case(input string name, input logic boost_value,
                            input logic converting_value, input int outer_edge);
    begin_case(name);
    power_down();
    force_edge = CONVERT;
    force_boost = boost_value;
    force_converting = converting_value;
    wake(0, 1'b0);
    force_edge = -1;
    $display("  edge %0d (forced): %s", CONVERT, rec_text[CONVERT]);
    $display("  edge %0d: %s", CONVERT + 1, rec_text[CONVERT + 1]);
    check(rec_bits[CONVERT] === {1'b1, boost_value, converting_value},
          {"the split did not take: ", rec_text[CONVERT]});
    check(rec_phase[CONVERT + 1] == CONV,
          $sformatf("edge after the split is %s", phase_name(rec_phase[CONVERT + 1])));
    check_wake(CONVERT + 1, CONVERT, outer_edge, outer_edge, RESET_COUNT);
    end_case();
  endtask

  // Wake up from OFF
  // lo is high through BIAS and CHARGE (the rail is discharged) and reads 0 from edge LO_LOW on;
  // with overshoot the rail is above the window for the first 5 samples after CHARGE.
  task automatic wake(input int inject, input bit overshoot);
    edge_n = 0;
    en_value = 1'b1;
    for (int k = 1; k < LO_LOW; k++)
      step(1'b1, 1'b0);
    step(inject == UNKNOWN, 1'b0, inject == UNKNOWN);
    for (int k = LO_LOW + 1; k <= RECORD; k++)
      step(1'b0, overshoot && k < CONVERT + 5);
  endtask

  // Check a recorded wake-up
  // first_conv is the first edge from which SETTLE is expected; edges from skip_from to
  // first_conv - 1 are the injected ones and are checked by the case itself. The outer output
  // must rise at one of outer_first to outer_last, ready 2 edges after it, and the count must be
  // count at SETTLE and hold.
  task automatic check_wake(input int first_conv, input int skip_from, input int outer_first,
                            input int outer_last, input int count);
    int  bad, outer_edge, ready_edge;
    bad = 0;
    for (int k = 1; k <= RECORD && !bad; k++) begin
      int want;
      if (k >= skip_from && k < first_conv)
        continue;
      want = k < PD_LOW ? OFF : k < CHARGE_START ? BIAS : k < first_conv ? CHARGE : CONV;
      if (rec_phase[k] != want) begin
        bad = 1;
        check(1'b0, $sformatf("edge %0d: %s, expected %s (%s)", k, phase_name(rec_phase[k]),
                              phase_name(want), rec_text[k]));
      end
    end
    if (!bad)
      check(1'b1, "");
    begin
      int first [OFF:UNKNOWN];
      foreach (first[p])
        first[p] = -1;
      for (int k = RECORD; k >= 1; k--)
        first[rec_phase[k]] = k;
      $display("  first edge of BIAS %0d, CHARGE %0d, SETTLE/TRACK %0d", first[BIAS],
               first[CHARGE], first[CONV]);
    end
    check(rec_pd[PD_LOW - 1] === 1'b1 && rec_pd[PD_LOW] === 1'b0,
          "pd does not fall 2 edges after en is sampled");

    outer_edge = -1;
    ready_edge = -1;
    for (int k = 1; k <= RECORD; k++) begin
      if (outer_edge < 0 && rec_outer[k] === 1'b1) outer_edge = k;
      if (ready_edge < 0 && rec_ready[k] === 1'b1) ready_edge = k;
    end
    $display("  outer rises at edge %0d, ready at edge %0d, count %0d at SETTLE and %0d at ready",
             outer_edge, ready_edge, rec_count[first_conv],
             ready_edge > 0 ? rec_count[ready_edge] : -1);
    check(outer_edge >= outer_first && outer_edge <= outer_last,
          $sformatf("outer rises at edge %0d, expected %0d to %0d", outer_edge, outer_first,
                    outer_last));
    check(outer_edge > 0 && ready_edge == outer_edge + 2,
          $sformatf("ready rises at edge %0d, outer at %0d", ready_edge, outer_edge));
    bad = 0;
    for (int k = outer_edge > 0 ? outer_edge : RECORD; k <= RECORD; k++)
      if (rec_outer[k] !== 1'b1 || (k >= ready_edge && rec_ready[k] !== 1'b1)) bad = 1;
    check(outer_edge > 0 && ready_edge > 0 && !bad, "outer or ready falls again");
    bad = 0;
    for (int k = first_conv; k <= RECORD; k++)
      if (rec_slice[k] !== 16'((17'd1 << count) - 1)) bad = 1;
    check(!bad, $sformatf("count not %0d from SETTLE (edge %0d) to the end of the record",
                          count, first_conv));
  endtask

  // Power down
  // pd and ready fall 2 edges after en is sampled low, the phase bits a cycle later; the count is
  // held for the next wake-up. The window reads the rail low from the first sample after pd
  // rises, which the control no longer decodes.
  task automatic power_down;
    int bad;
    edge_n = 0;
    en_value = 1'b0;
    for (int k = 1; k <= 6; k++)
      step(k > PD_LOW, 1'b0);
    check(rec_pd[1] === 1'b0 && rec_pd[2] === 1'b1 && rec_ready[2] === 1'b0,
          $sformatf("pd and ready after en falls: edge 2 %s", rec_text[2]));
    bad = 0;
    for (int k = 3; k <= 6; k++)
      if (rec_phase[k] != OFF || rec_outer[k] !== 1'b0) bad = 1;
    check(!bad, $sformatf("not OFF from edge 3 after en falls: %s", rec_text[3]));
  endtask

  // One edge in TRACK with lo and hi changing near it
  // lo and hi take their next values offset ns from the rising edge (negative: before it), and
  // the edge is observed 1 ns after it. The lo and hi flops capture the new values after a
  // change before the edge, the old ones after a change after it, and either for a change on
  // it; a step decodes the values captured at the edge before. Each edge checks that every
  // output is known, the phase is TRACK with ready, the count is a thermometer code and moved by
  // +2 (+1 from 15), -1 or 0, up only if lo could have been captured high and down only if hi
  // could have.

  localparam real AFTER_FALL = -PERIOD / 2 + 0.1;

  function automatic real edge_offset(input int i);
    return i == 0 ? -0.002 : i == 1 ? 0.0 : 0.002;
  endfunction

  int   last_count, ups, downs, lowest, highest, track_n, step_n;
  logic lo_a [0:1], lo_b [0:1], hi_a [0:1], hi_b [0:1];

  task automatic track_start;
    last_count = $countones(slice_on);
    track_n = 0;
    lo_a[1] = lo;
    lo_b[1] = lo;
    hi_a[1] = hi;
    hi_b[1] = hi;
  endtask

  task automatic track_edge(input logic lo_next, input logic hi_next, input real offset);
    int    count;
    string problem;
    lo_a[0] = lo_a[1];
    lo_b[0] = lo_b[1];
    hi_a[0] = hi_a[1];
    hi_b[0] = hi_b[1];
    @(negedge clk);
    #(PERIOD / 2 + offset);
    lo_a[1] = offset > 0.0 ? lo : lo_next;
    hi_a[1] = offset > 0.0 ? hi : hi_next;
    lo_b[1] = offset < 0.0 ? lo_next : lo;
    hi_b[1] = offset < 0.0 ? hi_next : hi;
    lo = lo_next;
    hi = hi_next;
    #(1.0 - offset);
    track_n++;
    count = $countones(slice_on);
    problem = "";
    if ($isunknown(outputs))
      problem = "unknown output";
    else if (phase_now() != CONV || !ready)
      problem = "not in TRACK with ready";
    else if (!(count == last_count || count == last_count - 1 || count == last_count + 2 ||
               (last_count == 15 && count == 16)))
      problem = $sformatf("count moved from %0d to %0d", last_count, count);
    else if (count > last_count && !(lo_a[0] || lo_b[0]))
      problem = "count stepped up with lo low on both sides of the capturing edge";
    else if (count < last_count && !(hi_a[0] || hi_b[0]))
      problem = "count stepped down with hi low on both sides of the capturing edge";
    check(problem == "", $sformatf("TRACK edge %0d: %s (%s)", track_n, problem, outputs_now()));
    if (count > last_count) ups++;
    if (count < last_count) downs++;
    if (count != last_count) step_n = track_n;
    if (count < lowest) lowest = count;
    if (count > highest) highest = count;
    last_count = count;
  endtask

  // Cases

  logic [127:0] state_ref;
  logic [21:0]  outputs_ref;
  int           hold_flops, hold_outputs;

  initial begin
    $display("slice_ctrl test on the %s", `ifdef GATES "gate netlist" `else "RTL" `endif);

    // Case 1: normal wake-up from reset
    begin_case("case 1: wake-up from reset");
    repeat (3) @(negedge clk);
    check(phase_now() == OFF, $sformatf("outputs in reset: %s", outputs_now()));
    #0.1 rst_n = 1'b1;
    repeat (2) @(negedge clk);
    check(phase_now() == OFF, $sformatf("outputs after reset with en low: %s", outputs_now()));
    wake(0, 1'b1);
    check_wake(CONVERT, CONVERT, OUTER, OUTER, RESET_COUNT);

    // After ready, with every sample in the window, no flop toggles
    state_ref = 128'(`FLOP_STATE);
    outputs_ref = outputs;
    hold_flops = 0;
    hold_outputs = 0;
    for (int k = 0; k < 20; k++) begin
      step(1'b0, 1'b0);
      if (128'(`FLOP_STATE) !== state_ref) hold_flops++;
      if (outputs !== outputs_ref) hold_outputs++;
    end
    $display("  after ready: %0d flop bits, %0d of 20 cycles with a flop change",
             $bits(`FLOP_STATE), hold_flops);
    check(hold_flops == 0,
          $sformatf("a flop toggles in %0d of 20 cycles after ready", hold_flops));
    check(hold_outputs == 0, $sformatf("an output moves in %0d of 20 cycles after ready",
                                       hold_outputs));
    end_case();

    // Case 2: forced split of the phase bits at the end of CHARGE
    // The split replaces the state that the edge ending CHARGE (CONVERT) set; the next edge must
    // leave for SETTLE. With on=1, boost=0 and converting=0, SETTLE starts an edge later than in
    // case 1; with on=1, boost=1 and converting=1, the split edge already counts as SETTLE.
    split_case("case 2a: split on=1 boost=0 converting=0 at the end of CHARGE", 1'b0, 1'b0, OUTER + 1);
    split_case("case 2b: split on=1 boost=1 converting=1 at the end of CHARGE", 1'b1, 1'b1, OUTER);

    // Case 3: lo unknown across the edge that captures the end of CHARGE
    // The registered lo is unknown for one cycle, and so are boost and converting after the next
    // edge (CONVERT). Either value of the captured decision is legal: read as high, CHARGE lasts
    // one more cycle and outer and ready rise an edge later. Both ways, the registered lo is 0
    // at CONVERT, so the edge after it sets SETTLE: from there on every output must be known,
    // and stay known.
    begin_case("case 3: lo unknown across the capturing edge at the end of CHARGE");
    power_down();
    wake(UNKNOWN, 1'b0);
    for (int k = LO_LOW; k <= LO_LOW + 3; k++)
      $display("  edge %0d: %s", k, rec_text[k]);
    check(rec_phase[CONVERT] == UNKNOWN, "the unknown lo did not reach the phase bits");
    begin
      int first_bad;
      first_bad = -1;
      for (int k = CONVERT + 1; k <= RECORD; k++)
        if (first_bad < 0 && rec_phase[k] == UNKNOWN) first_bad = k;
      if (first_bad >= 0)
        for (int k = first_bad; k <= RECORD; k++)
          if (k < first_bad + 2 || k == RECORD || rec_text[k] != rec_text[k - 1])
            $display("  edge %0d: %s", k, rec_text[k]);
      check(first_bad < 0, $sformatf("an output is unknown from edge %0d on", first_bad));
    end
    check_wake(CONVERT + 1, CONVERT, OUTER, OUTER + 1, RESET_COUNT);
    end_case();

    // Case 3b: the same unknown lo, with the lo flop resolving each way
    // A flop that captures a resolving decision settles to 0 or 1 well within the cycle; the
    // cell models cannot show that, so its output is forced to each value in turn. Read low,
    // CHARGE lasts one more cycle; read as in the window, SETTLE starts at CONVERT. Both ways
    // every phase is legal and every output known.
    for (int value = 0; value <= 1; value++) begin
      begin_case($sformatf("case 3b: lo unknown at the end of CHARGE, its flop resolving to %0d",
                           value));
      power_down();
      resolve_edge = LO_LOW;
      resolve_value = value;
      wake(UNKNOWN, 1'b0);
      resolve_edge = -1;
      $display("  edge %0d: %s", CONVERT, rec_text[CONVERT]);
      check(rec_phase[CONVERT] == (value ? CHARGE : CONV),
            $sformatf("edge %0d is %s", CONVERT, phase_name(rec_phase[CONVERT])));
      check_wake(CONVERT + value, CONVERT + value, OUTER + value, OUTER + value, RESET_COUNT);
      end_case();
    end

    // Case 4: lo and hi change at the rising edge in TRACK
    // First, after ready, one sample below and one above the window at each of three instants
    // of change (2 ps before, at, and 2 ps after the rising edge), each held for two samples
    // between runs of 10 in-window samples: each must step the count exactly once, by +2 or -1.
    // Then 400 random samples, each changing at one of those instants or after a falling edge.
    begin_case("case 4: lo and hi changing at the rising edge in TRACK");
    power_down();
    wake(0, 1'b0);
    check(rec_ready[RECORD] === 1'b1 && rec_phase[RECORD] == CONV,
          {"not ready before the edge cases: ", rec_text[RECORD]});
    track_start();
    for (int i = 0; i < 3; i++)
      for (int up = 1; up >= 0; up--) begin
        int start, edge_at;
        repeat (10) track_edge(1'b0, 1'b0, AFTER_FALL);
        start = last_count;
        track_edge(up, !up, edge_offset(i));
        edge_at = track_n;
        track_edge(up, !up, AFTER_FALL);
        repeat (10) track_edge(1'b0, 1'b0, AFTER_FALL);
        $display("  %s changing %0.3f ns from edge E: count %0d to %0d, step at E+%0d",
                 up ? "lo" : "hi", edge_offset(i), start, last_count, step_n - edge_at);
        check(last_count == start + (up ? 2 : -1),
              $sformatf("%s changing %0.3f ns from the edge moved the count from %0d to %0d",
                        up ? "lo" : "hi", edge_offset(i), start, last_count));
      end
    // Icarus starts $urandom_range from the same seed in every run
    begin
      int   segment, where;
      real  offset;
      logic lo_next, hi_next;
      segment = 0;
      ups = 0;
      downs = 0;
      lowest = 16;
      highest = 1;
      for (int n = 0; n < EDGE_CASES; n++) begin
        // The rail stays on one side for 1 to 12 samples, then moves
        if (segment == 0) begin
          where = $urandom_range(2, 0);
          lo_next = where == 0;
          hi_next = where == 2;
          segment = $urandom_range(12, 1);
        end
        segment--;
        case ($urandom_range(3, 0))
          0: offset = AFTER_FALL;
          default: offset = edge_offset($urandom_range(2, 0));
        endcase
        track_edge(lo_next, hi_next, offset);
      end
      $display("  %0d random samples: %0d steps up, %0d down, count %0d to %0d", EDGE_CASES,
               ups, downs, lowest, highest);
    end
    end_case();

    $display("slice_ctrl test: %0d checks, %0d failed", checks, failed);
    $finish;
  end

endmodule
