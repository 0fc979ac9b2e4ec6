// Slice control bench around the model

`timescale 1ps/1fs

`ifdef GATES
`include "slice_ctrl_gates.svh"
`else
`define FLOP_STATE {dut.control.en_meta, dut.control.en_sync, dut.control.lo_q, dut.control.hi_q, \
  dut.control.on, dut.control.boost, dut.control.converting, dut.control.outer, dut.control.confirmed, \
  dut.control.timer, dut.control.level}
`define ON_Q dut.control.on
`define BOOST_Q dut.control.boost
`define CONVERTING_Q dut.control.converting
`define LO_Q dut.control.lo_q
`endif

module logic_tb #(
  parameter PARAMETERS = "rind_flash_model.par"
);

  localparam real PERIOD = 5000.0;
  localparam int  RESET_COUNT = 12;
  localparam int  WAKE_LIMIT = 80;
  localparam int  MAX_EDGES = 4000;
  localparam int  CANDIDATES = 64;
  localparam int  EDGE_CASES = 400;
  localparam real MARGIN = 0.5e-3;

  // Model of the whole IP with the slice control inside
  real        vdd = 1.2, inp = 0.6, inn = 0.6, refp = 0.75, refn = 0.45;
  logic       clk = 1'b0, en = 1'b0, rst_n = 1'b0;
  logic [3:0] code;
  logic       ready;
  real        supply_charge;

  rind_flash_model #(.PARAMETERS(PARAMETERS)) dut (
    .vdd(vdd), .inp(inp), .inn(inn), .refp(refp), .refn(refn), .clk(clk), .en(en), .rst_n(rst_n),
    .code(code), .ready(ready), .supply_charge(supply_charge)
  );

  // Every output of the slice control as one net
  // Icarus 13 reads $isunknown of a concatenation of nets as 1 even when every bit is known, so
  // the bench tests this net instead.
  wire [21:0] outputs = {dut.slice_on, dut.bleed_hold, dut.pd, dut.conv_en, dut.ready, dut.boost,
                         dut.outer};

  always #(PERIOD / 2) clk = ~clk;

  // Checks

  int    checks = 0, failed = 0;
  string case_name = "";

  task automatic check(input bit ok, input string what);
    checks++;
    if (!ok) begin
      failed++;
      $display("  FAIL %s: %s", case_name, what);
    end
  endtask

  function automatic string outputs_text(input logic [21:0] value);
    return $sformatf("slice_on=%b bleed_hold=%b pd=%b conv_en=%b ready=%b boost=%b outer=%b",
                     value[21:6], value[5], value[4], value[3], value[2], value[1], value[0]);
  endfunction

  // Reference of the slice control
  // Each candidate is a state that the operation allows after the inputs seen so far. A decision
  // captured as unknown, or marked ambiguous because it changed at the capturing edge, forks each
  // candidate both ways; the outputs observed 1 ns after each edge then remove the candidates
  // that they contradict. No candidate left is a failure, after which the reference stops until
  // the case ends.

  localparam logic [2:0] OFF = 0, BIAS = 1, CHARGE = 2, SETTLE = 3, TRACK = 4;

  typedef struct packed {
    logic       meta, sync, lo, hi;
    logic [2:0] phase;
    logic [3:0] cycles;
    logic [3:0] lock;
    logic [2:0] run;
    logic       outer, confirmed, branch;
    logic [4:0] count;
  } state_t;

  state_t candidate [0:CANDIDATES-1];
  int     candidates = 0;
  bit     reference_lost = 1'b0;

  function automatic state_t reset_state;
    state_t s;
    s = '0;
    s.phase = OFF;
    s.count = RESET_COUNT;
    return s;
  endfunction

  function automatic state_t advance(input state_t s, input logic lo, input logic hi, input logic enable);
    state_t t;
    t = s;
    t.meta = enable;
    t.sync = s.meta;
    t.lo = lo;
    t.hi = hi;
    if (!s.sync) begin
      t.phase = OFF;
      t.cycles = 0;
      t.lock = 0;
      t.run = 0;
      t.outer = 1'b0;
      t.confirmed = 1'b0;
    end else
      case (s.phase)
        OFF: begin
          t.phase = BIAS;
          t.cycles = 1;
        end
        BIAS:
          if (s.cycles == 11)
            t.phase = CHARGE;
          else
            t.cycles = s.cycles + 1;
        CHARGE:
          if (!s.lo) begin
            t.phase = SETTLE;
            t.cycles = 0;
          end
        SETTLE: begin
          t.cycles = s.cycles + 1;
          if (s.cycles == 11)
            t.phase = TRACK;
        end
        default:
          if (s.lock != 0) begin
            t.lock = s.lock - 1;
            if (s.lock == 1 && s.outer)
              t.confirmed = 1'b1;
          end else if (s.lo || s.hi) begin
            t.count = s.lo ? (s.count >= 14 ? 5'd16 : s.count + 5'd2) : (s.count <= 1 ? 5'd1 : s.count - 5'd1);
            t.lock = s.confirmed ? 8 : 6;
            t.run = 0;
          end else if (!s.outer) begin
            t.run = s.run + 1;
            if (s.run == 3) begin
              t.outer = 1'b1;
              t.lock = 2;
              t.run = 0;
            end
          end
      endcase
    return t;
  endfunction

  function automatic logic [21:0] expected(input state_t s);
    logic [15:0] slices;
    logic        converting;
    converting = s.phase == SETTLE || s.phase == TRACK;
    slices = s.phase == CHARGE ? 16'hffff : converting ? 16'((17'd1 << s.count) - 1) : 16'h0000;
    return {slices, !converting, !s.sync, converting, s.confirmed && s.sync, s.phase == CHARGE, s.outer};
  endfunction

  function automatic bit agrees(input logic [21:0] seen, input logic [21:0] want, input bit loose);
    for (int k = 0; k < 22; k++)
      if (seen[k] !== want[k] && !(loose && $isunknown(seen[k])))
        return 1'b0;
    return 1'b1;
  endfunction

  task automatic reference_reset;
    candidate[0] = reset_state();
    candidates = 1;
  endtask

  // Advance every candidate over one edge and keep those that the outputs allow
  task automatic reference_edge(input logic lo, input logic hi, input logic enable, input bit lo_either,
                                input bit hi_either, input bit loose, input logic [21:0] seen,
                                input int edge_number);
    state_t next [0:CANDIDATES-1];
    int     kept;
    if (reference_lost)
      return;
    kept = 0;
    for (int c = 0; c < candidates; c++)
      for (int l = 0; l <= 1; l++)
        for (int h = 0; h <= 1; h++) begin
          state_t t;
          bit     duplicate;
          if (!(lo_either || $isunknown(lo)) && l != lo) continue;
          if (!(hi_either || $isunknown(hi)) && h != hi) continue;
          t = advance(candidate[c], l[0], h[0], enable);
          if ($isunknown(lo) && l == 1) t.branch = 1'b1;
          if (!agrees(seen, expected(t), loose)) continue;
          duplicate = 1'b0;
          for (int d = 0; d < kept; d++)
            if (next[d] == t) duplicate = 1'b1;
          if (duplicate) continue;
          if (kept == CANDIDATES) begin
            check(1'b0, $sformatf("edge %0d: more than %0d candidate states", edge_number, CANDIDATES));
            reference_lost = 1'b1;
            return;
          end
          next[kept++] = t;
        end
    check(kept > 0, $sformatf("edge %0d: %s, expected %s", edge_number, outputs_text(seen),
                              outputs_text(expected(advance(candidate[0], lo, hi, enable)))));
    if (kept == 0) begin
      reference_lost = 1'b1;
      return;
    end
    for (int d = 0; d < kept; d++)
      candidate[d] = next[d];
    candidates = kept;
  endtask

  // Replace each candidate by both ways out of a forced split (see split_case)
  task automatic reference_split;
    int kept;
    kept = candidates;
    for (int c = 0; c < kept && candidates < CANDIDATES; c++) begin
      state_t t;
      t = candidate[c];
      t.phase = CHARGE;
      t.branch = 1'b1;
      candidate[candidates++] = t;
    end
  endtask

  // Branch of the one candidate left after a fork
  function automatic logic taken_branch;
    state_t s;
    s = candidate[0];
    return s.branch;
  endfunction

  // Record of every edge
  // At each rising edge the bench captures what the control captures, and the rail that the
  // window sampled at the falling edge before; 1 ns after the edge it reads the outputs.

  int          edge_n = 0;
  logic        lo_at [0:MAX_EDGES];
  logic        hi_at [0:MAX_EDGES];
  logic        en_at [0:MAX_EDGES];
  real         rail_at [0:MAX_EDGES];
  bit          forced_at [0:MAX_EDGES];
  logic [21:0] out_at [0:MAX_EDGES];
  real         sampled_rail = 0.0;
  bit          lo_either = 0, hi_either = 0, loose = 0, split_now = 0, forced = 0;

  always @(negedge clk) begin
    #300;
    #1;
    sampled_rail = dut.seen_rail;
  end

  always @(posedge clk) begin
    if (edge_n < MAX_EDGES)
      edge_n++;
    lo_at[edge_n] = dut.control.lo;
    hi_at[edge_n] = dut.control.hi;
    en_at[edge_n] = en;
    rail_at[edge_n] = sampled_rail;
    forced_at[edge_n] = forced;
    #1000;
    out_at[edge_n] = outputs;
    if (!rst_n)
      reference_reset();
    else if (split_now) begin
      reference_edge(lo_at[edge_n], hi_at[edge_n], en_at[edge_n], lo_either, hi_either, 1'b1, 22'bx, edge_n);
      reference_split();
    end else
      reference_edge(lo_at[edge_n], hi_at[edge_n], en_at[edge_n], lo_either, hi_either, loose,
                     outputs, edge_n);
    lo_either = 0;
    hi_either = 0;
    loose = 0;
    split_now = 0;
  end

  // Reset is asynchronous: in reset, every output is that of OFF at once
  always @(negedge rst_n) begin
    #1;
    check(outputs === expected(reset_state()), $sformatf("in reset: %s", outputs_text(outputs)));
  end

  // Observe a wake-up
  // Phases and counts are read from the outputs: on is slice_on[0], SETTLE starts where conv_en
  // rises, and the count is the number of enables while converting.

  function automatic int count_at(input int e);
    logic [21:0] seen;
    seen = out_at[e];
    return $countones(seen[21:6]);
  endfunction

  function automatic bit high_at(input int e, input int index);
    logic [21:0] seen;
    seen = out_at[e];
    return seen[index] === 1'b1;
  endfunction

  function automatic bit converting_at(input int e); return high_at(e, 3); endfunction
  function automatic bit ready_at(input int e); return high_at(e, 2); endfunction
  function automatic bit boost_at(input int e); return high_at(e, 1); endfunction
  function automatic bit pd_at(input int e); return high_at(e, 4); endfunction
  function automatic bit outer_at(input int e); return high_at(e, 0); endfunction

  // Wait for edges, each observed
  task automatic edges(input int n);
    repeat (n) begin
      @(posedge clk);
      #1100;
    end
  endtask

  // Change en just after a falling edge, away from the capturing edge
  task automatic set_en(input logic value);
    @(negedge clk);
    #100;
    en = value;
  endtask

  // Wait for ready
  // Returns the edges at which SETTLE starts and ready rises, or -1 for either that has not
  // happened within limit edges.
  task automatic follow(input int limit, output int settle, output int ready_edge);
    settle = -1;
    ready_edge = -1;
    for (int k = 0; k < limit && ready_edge < 0; k++) begin
      edges(1);
      if (settle < 0 && converting_at(edge_n) && !converting_at(edge_n - 1))
        settle = edge_n;
      if (ready_at(edge_n))
        ready_edge = edge_n;
    end
  endtask

  // Wake up and wait for ready
  // start is the edge that first samples en.
  task automatic wake(input int limit, output int start, output int settle, output int ready_edge);
    set_en(1'b1);
    edges(1);
    start = edge_n;
    follow(limit, settle, ready_edge);
  endtask

  // Check one wake-up
  // ready must rise after SETTLE's 12 edges and four in-window samples of the inner window, with
  // outer two edges before it, and the codes must follow it within the wake-up budget.
  task automatic check_wake(input string what, input int start, input int settle, input int ready_edge,
                            input bit budget);
    int cycles;
    bit in_inner;
    check(settle > 0 && ready_edge > 0, $sformatf("%s: SETTLE at edge %0d, ready at edge %0d", what,
                                                  settle, ready_edge));
    if (settle <= 0 || ready_edge <= 0)
      return;
    cycles = ready_edge - start + 2;
    $display("  %s: en sampled at edge %0d, SETTLE %0d, ready %0d, count %0d at SETTLE and %0d at ready, %0d cycles",
             what, start, settle, ready_edge, count_at(settle), count_at(ready_edge), cycles);
    check(ready_edge >= settle + 18, $sformatf("%s: ready %0d edges after SETTLE starts", what,
                                               ready_edge - settle));
    check(outer_at(ready_edge - 2) && !outer_at(ready_edge - 3) && !ready_at(ready_edge - 1),
          $sformatf("%s: outer does not rise two edges before ready", what));
    in_inner = 1'b1;
    for (int e = ready_edge - 6; e <= ready_edge - 3; e++)
      if (lo_at[e] !== 1'b0 || hi_at[e] !== 1'b0 || (!forced_at[e] &&
          (rail_at[e] < dut.window_threshold[2] - MARGIN || rail_at[e] > dut.window_threshold[3] + MARGIN)))
        in_inner = 1'b0;
    check(in_inner, $sformatf("%s: the four samples before outer are not all inside the inner window", what));
    check(count_at(ready_edge - 6) == count_at(ready_edge),
          $sformatf("%s: the count moved during the in-window samples", what));
    if (budget)
      check(cycles <= WAKE_LIMIT, $sformatf("%s: ready and its first code after %0d cycles", what, cycles));
  endtask

  // Check that the count holds after ready while the rail is in its window
  // Every step after ready must follow a sample outside the outer window.
  task automatic check_steps_after_ready(input string what, input int from, input int to);
    int steps;
    steps = 0;
    for (int e = from + 1; e <= to; e++)
      if (ready_at(e - 1) && ready_at(e) && count_at(e) != count_at(e - 1)) begin
        steps++;
        if (!forced_at[e - 1])
          check(rail_at[e - 1] < dut.window_threshold[0] + MARGIN || rail_at[e - 1] > dut.window_threshold[1] - MARGIN,
                $sformatf("%s: step at edge %0d after a sample at %.4f V, inside the outer window", what, e,
                          rail_at[e - 1]));
      end
    $display("  %s: %0d steps after ready", what, steps);
  endtask

  // Check a count search from a held count that no longer fits
  // Until the first in-window sample after SETTLE, every step must go the one way (direction);
  // after it the count may step back once it has passed the window.
  task automatic check_search(input string what, input int settle, input int ready_edge, input int direction);
    bit reached;
    string path;
    reached = 1'b0;
    path = $sformatf("%0d", count_at(settle));
    for (int e = settle + 13; e <= ready_edge; e++) begin
      if (count_at(e) != count_at(e - 1)) begin
        path = $sformatf("%s %0d", path, count_at(e));
        if (!reached && (count_at(e) - count_at(e - 1)) * direction < 0)
          check(1'b0, $sformatf("%s: the count stepped the wrong way at edge %0d", what, e));
      end
      if (lo_at[e - 1] === 1'b0 && hi_at[e - 1] === 1'b0)
        reached = 1'b1;
    end
    $display("  %s: count %s", what, path);
  endtask

  // Power down and check that the count is held
  task automatic power_down(input int hold);
    set_en(1'b0);
    edges(hold);
    dut.rail_load = 0.0;
  endtask

  // Slice current at 0.90 V
  function automatic real slice;
    return dut.rail_table[0][90];
  endfunction

  // Cases

  int start, settle, ready_edge, last, held, quiet, first_code;
  string name;

  task automatic begin_case(input string what);
    case_name = what;
    $display("%s", what);
  endtask

  task automatic reset_release;
    rst_n = 1'b0;
    edges(3);
    @(negedge clk);
    #100;
    rst_n = 1'b1;
    edges(2);
  endtask

  // Release a forced flop so that it loads its next state from the forced one
  // RTL: a released variable keeps its forced value until its next assignment, so it is released
  // before the next edge. Gates: the forced net is the flop's output, which the flop drives again
  // once released, so it is released just after the next edge.
  task automatic before_release;
`ifdef GATES
    @(posedge clk);
    #500;
`else
    @(negedge clk);
    #100;
`endif
  endtask

  // Split the phase bits just after the edge that ends CHARGE
  // Gates: the flops are found by their output nets, which logic.py names in the header.
  task split_case(input logic boost_value, input logic converting_value, input bit branch);
    reset_release();
    set_en(1'b1);
    do begin
      @(posedge clk);
      #500;
    end while (dut.conv_en !== 1'b1);
    force `ON_Q = 1'b1;
    if (boost_value) force `BOOST_Q = 1'b1; else force `BOOST_Q = 1'b0;
    if (converting_value) force `CONVERTING_Q = 1'b1; else force `CONVERTING_Q = 1'b0;
    split_now = 1;
    forced = 1;
    $display("  split forced after edge %0d", edge_n);
    before_release();
    release `ON_Q;
    release `BOOST_Q;
    release `CONVERTING_Q;
    forced = 0;
    edges(1);
    check(converting_at(edge_n) && !boost_at(edge_n) && count_at(edge_n) < 16,
          $sformatf("edge after the split is not SETTLE: %s", outputs_text(out_at[edge_n])));
    start = edge_n;
    follow(80, settle, ready_edge);
    check(ready_edge > 0, "ready never rose after the split");
    edges(4);
    check(!reference_lost && candidates == 1 && taken_branch() == branch,
          $sformatf("the control did not leave the split as expected (%0d candidates left)", candidates));
  endtask

  // lo unknown from 0.2 ns before to 0.2 ns after the edge that would end CHARGE
  // With resolve set, the lo flop's output is forced to value just after that edge, as a flop
  // that captures a resolving decision settles within the cycle, and released after the next.
  task unknown_lo_case(input bit resolve, input logic value);
    reset_release();
    set_en(1'b1);
    do begin
      @(negedge clk);
      #400;
    end while (!(dut.boost === 1'b1 && dut.lo === 1'b0));
    #(PERIOD / 2 - 400 - 200);
    force dut.control.lo = 1'bx;
    @(posedge clk);
    #200;
    release dut.control.lo;
    if (resolve)
      if (value) force `LO_Q = 1'b1; else force `LO_Q = 1'b0;
    $display("  lo unknown at edge %0d", edge_n);
    // The phase bits are unknown after the next edge
    #1000;
    loose = !resolve;
    if (resolve) begin
      before_release();
      release `LO_Q;
    end
    follow(80, settle, ready_edge);
    check(ready_edge > 0, "ready never rose after the unknown lo");
    edges(8);
    check($isunknown(outputs) == 0, $sformatf("an output is still unknown: %s", outputs_text(outputs)));
    if (resolve)
      check(!reference_lost && candidates == 1 && taken_branch() == value,
            $sformatf("CHARGE did not end as a lo flop resolved to %0d ends it", value));
  endtask

  // One edge after ready with lo and hi forced to change offset ps from the rising edge
  // An offset of 0 or 2 ps either way is marked ambiguous, as a decision that the flop may capture
  // either way; after a falling edge it is not.
  task forced_edge(input logic lo_next, input logic hi_next, input real offset);
    @(negedge clk);
    forced = 1;
    #(PERIOD / 2 + offset);
    // A force follows its expression, so each decision is forced as a constant
    if (lo_next) force dut.control.lo = 1'b1; else force dut.control.lo = 1'b0;
    if (hi_next) force dut.control.hi = 1'b1; else force dut.control.hi = 1'b0;
    if (offset > -PERIOD / 4) begin
      lo_either = 1;
      hi_either = 1;
    end
  endtask

  real offsets [0:2] = '{-2.0, 0.0, 2.0};

  initial begin
    int seed, segment, where;
    logic lo_next, hi_next;
    real  offset;

    // Corner of the parameters, and a DC input in the middle of code 12
    #1;
    vdd = dut.supply_nominal;
    inp = 0.6 + (12 - 7.5) * (refp - refn) / 8 / 2;
    inn = 0.6 - (12 - 7.5) * (refp - refn) / 8 / 2;
    if (!$value$plusargs("case=%s", name))
      $fatal(1, "give +case");
    $display("logic bench: case %s with %s on %s", name, `ifdef GATES "the gate netlist" `else "the RTL" `endif,
             PARAMETERS);
    reference_reset();


      // Wake-up from reset, then 128 cycles of a DC input
      if (name == "wake") begin
        begin_case("wake-up from reset");
        reset_release();
        wake(200, start, settle, ready_edge);
        check_wake("wake-up", start, settle, ready_edge, 1);
        edges(2);
        first_code = code;
        last = edge_n;
        held = 0;
        for (int k = 0; k < 20; k++) begin
          logic [127:0] state;
          state = 128'(`FLOP_STATE);
          edges(1);
          if (128'(`FLOP_STATE) !== state && lo_at[edge_n - 1] === 1'b0 && hi_at[edge_n - 1] === 1'b0
              && lo_at[edge_n] === 1'b0 && hi_at[edge_n] === 1'b0)
            held++;
        end
        check(held == 0, $sformatf("a flop toggles in %0d of 20 in-window cycles after ready", held));
        quiet = 0;
        for (int k = 0; k < 106; k++) begin
          edges(1);
          if (code > first_code + 1 || code + 1 < first_code) quiet++;
        end
        check(quiet == 0, $sformatf("%0d codes more than 1 LSB from code %0d after ready", quiet, first_code));
        check_steps_after_ready("record", ready_edge, edge_n);
        check(count_at(edge_n) == count_at(ready_edge), "the count moved in the 128 cycles after ready");
      end

      // A load step after ready, then a wake-up that reloads the stepped count
      else if (name == "reload") begin
        begin_case("load step after ready, and reload of the held count");
        reset_release();
        wake(200, start, settle, ready_edge);
        check_wake("first wake-up", start, settle, ready_edge, 1);
        edges(10);
        last = count_at(edge_n);
        dut.rail_load = 2.5 * slice();
        edges(100);
        held = count_at(edge_n);
        $display("  load of %.1f uA: count %0d to %0d", 2.5 * slice() * 1e6, last, held);
        check(held > last, "the load step did not raise the count");
        check_steps_after_ready("load step", ready_edge, edge_n);
        begin
          int moved;
          moved = 0;
          for (int e = edge_n - 40; e <= edge_n; e++)
            if (count_at(e) != held) moved++;
          check(moved == 0, "the count still moves 60 cycles after the load step");
        end
        power_down(20);
        wake(200, start, settle, ready_edge);
        check(count_at(settle) == held, $sformatf("count %0d at SETTLE, %0d held", count_at(settle), held));
        check_wake("second wake-up", start, settle, ready_edge, 1);
        edges(40);
        check_steps_after_ready("after the second wake-up", ready_edge, edge_n);
      end

      // A held count of 16 that no longer fits: every sample high through SETTLE
      else if (name == "high") begin
        begin_case("held count too high, and the clamp at 16");
        reset_release();
        wake(200, start, settle, ready_edge);
        check_wake("first wake-up", start, settle, ready_edge, 1);
        dut.rail_load = 16.0 * slice();
        edges(100);
        held = 0;
        for (int e = edge_n - 30; e <= edge_n; e++)
          if (count_at(e) != 16 || lo_at[e] !== 1'b1) held++;
        check(held == 0, "the count does not stay at 16 under a load that keeps the rail low");
        power_down(20);
        wake(200, start, settle, ready_edge);
        check(count_at(settle) == 16, $sformatf("count %0d at SETTLE, 16 held", count_at(settle)));
        held = 0;
        for (int e = settle; e < settle + 12; e++)
          if (hi_at[e] === 1'b1) held++;
        $display("  %0d of the 12 samples in SETTLE high", held);
        check(hi_at[settle + 12] === 1'b1,
              "the first sample after SETTLE is not high: the case does not hold a count that is too high");
        check_search("search down", settle, ready_edge, -1);
        check_wake("second wake-up", start, settle, ready_edge, 1);
      end

      // A held count of 1 that no longer fits: every sample low through SETTLE
      else if (name == "low") begin
        begin_case("held count too low, and the clamp at 1");
        reset_release();
        wake(200, start, settle, ready_edge);
        check_wake("first wake-up", start, settle, ready_edge, 1);
        dut.rail_load = -30.0 * slice();
        edges(260);
        held = 0;
        for (int e = edge_n - 30; e <= edge_n; e++)
          if (count_at(e) != 1 || hi_at[e] !== 1'b1) held++;
        check(held == 0, "the count does not stay at 1 while the rail is fed from outside");
        power_down(40);
        wake(300, start, settle, ready_edge);
        check(count_at(settle) == 1, $sformatf("count %0d at SETTLE, 1 held", count_at(settle)));
        held = 0;
        for (int e = settle; e < settle + 12; e++)
          if (lo_at[e] === 1'b1) held++;
        $display("  %0d of the 12 samples in SETTLE low", held);
        check(lo_at[settle + 12] === 1'b1,
              "the first sample after SETTLE is not low: the case does not hold a count that is too low");
        check_search("search up", settle, ready_edge, 1);
        check_wake("second wake-up", start, settle, ready_edge, 0);
      end

      // Slow charging: a load through CHARGE that the slices and the boost barely overcome
      else if (name == "slow") begin
        begin_case("slow charging");
        reset_release();
        dut.rail_load = 16.0 * slice() + 0.85 * dut.rail_table[1][90];
        fork
          wake(400, start, settle, ready_edge);
          begin
            wait (dut.conv_en === 1'b1);
            dut.rail_load = 0.0;
          end
        join
        held = 0;
        for (int e = start; e < settle; e++)
          if (boost_at(e)) held++;
        $display("  CHARGE lasted %0d edges", held);
        check(held > 40, $sformatf("CHARGE lasted %0d edges: the case does not charge slowly", held));
        check_wake("wake-up", start, settle, ready_edge, 0);
      end

      else if (name == "split_a") begin
        begin_case("split on=1 boost=0 converting=0 at the end of CHARGE");
        split_case(1'b0, 1'b0, 1'b1);
      end

      else if (name == "split_b") begin
        begin_case("split on=1 boost=1 converting=1 at the end of CHARGE");
        split_case(1'b1, 1'b1, 1'b0);
      end

      else if (name == "unknown_lo") begin
        begin_case("lo unknown across the edge that ends CHARGE");
        unknown_lo_case(0, 1'b0);
      end

      else if (name == "resolve_0") begin
        begin_case("lo unknown at the end of CHARGE, its flop resolving to 0");
        unknown_lo_case(1, 1'b0);
      end

      else if (name == "resolve_1") begin
        begin_case("lo unknown at the end of CHARGE, its flop resolving to 1");
        unknown_lo_case(1, 1'b1);
      end

      // Glitches on en shorter than a cycle
      else if (name == "glitch") begin
        begin_case("glitches on en");
        reset_release();
        // High pulse between two rising edges, never captured
        @(negedge clk);
        #500 en = 1'b1;
        #1000 en = 1'b0;
        edges(4);
        check(pd_at(edge_n), "a pulse that no edge captured woke the control");
        // High pulse across one rising edge: BIAS for a cycle, then OFF
        @(negedge clk);
        #1500 en = 1'b1;
        #2000 en = 1'b0;
        edges(4);
        held = 0;
        for (int e = edge_n - 4; e <= edge_n; e++)
          if (!pd_at(e)) held++;
        check(held == 1, $sformatf("a pulse across one edge left pd low for %0d edges", held));
        // Low pulse across one rising edge after ready: a cycle of power-down, then a new wake-up
        wake(200, start, settle, ready_edge);
        check_wake("wake-up", start, settle, ready_edge, 1);
        edges(10);
        last = count_at(edge_n);
        @(negedge clk);
        #1500 en = 1'b0;
        #2000 en = 1'b1;
        start = edge_n + 1;
        edges(2);
        check(!ready_at(edge_n), "ready stayed up through a low pulse of en");
        follow(200, settle, ready_edge);
        check(settle > 0 && count_at(settle) == last,
              $sformatf("count %0d at SETTLE after the pulse, %0d held", settle > 0 ? count_at(settle) : -1, last));
        check_wake("wake-up after the pulse", start, settle, ready_edge, 1);
        // Low pulse between two rising edges, never captured
        @(negedge clk);
        #500 en = 1'b0;
        #1000 en = 1'b1;
        edges(4);
        check(ready_at(edge_n), "a low pulse that no edge captured dropped ready");
      end

      // en falling in every phase, each followed by a wake-up that reloads the count
      else if (name == "en_fall") begin
        string phases [0:6];
        int    fall [0:6];
        phases = '{"BIAS", "CHARGE", "SETTLE", "TRACK", "lockout before ready", "outer switch", "after ready"};
        begin_case("en falling in every phase");
        reset_release();
        dut.rail_load = 4.0 * slice();
        for (int p = 0; p < 7; p++) begin
          last = -1;
          set_en(1'b1);
          case (p)
            0: edges(6);
            1: begin
              do edges(1); while (!boost_at(edge_n));
              edges(2);
            end
            2: begin
              do edges(1); while (!converting_at(edge_n));
              edges(5);
            end
            3: begin
              do edges(1); while (!converting_at(edge_n));
              edges(14);
            end
            4: begin
              do begin
                edges(1);
                if (ready_at(edge_n)) break;
              end while (!(converting_at(edge_n - 1) && count_at(edge_n) != count_at(edge_n - 1)));
              edges(2);
            end
            5: do edges(1); while (!outer_at(edge_n));
            default: do edges(1); while (!ready_at(edge_n));
          endcase
          fall[p] = edge_n;
          if (converting_at(edge_n)) last = count_at(edge_n);
          $display("  en falls after edge %0d in %s: %s", edge_n, phases[p], outputs_text(out_at[edge_n]));
          if (p == 4 && ready_at(edge_n))
            check(1'b0, "no step before ready to drop en in its lockout");
          if (p == 5)
            check(outer_at(edge_n) && !ready_at(edge_n), "en did not fall between outer and ready");
          set_en(1'b0);
          edges(3);
          check(pd_at(edge_n - 1) && !ready_at(edge_n - 1),
                $sformatf("pd and ready after en fell in %s: %s", phases[p], outputs_text(out_at[edge_n - 1])));
          check(out_at[edge_n] === expected(reset_state()),
                $sformatf("not OFF after en fell in %s: %s", phases[p], outputs_text(out_at[edge_n])));
          edges(20);
          if (p == 4) dut.rail_load = 0.0;
        end
        wake(200, start, settle, ready_edge);
        check_wake("last wake-up", start, settle, ready_edge, 1);
      end

      // rst_n during a wake-up and after ready
      else if (name == "reset") begin
        begin_case("rst_n during a wake-up");
        reset_release();
        dut.rail_load = 2.5 * slice();
        wake(200, start, settle, ready_edge);
        check_wake("wake-up", start, settle, ready_edge, 1);
        edges(60);
        dut.rail_load = 0.0;
        held = count_at(edge_n);
        $display("  count %0d before reset", held);
        @(negedge clk);
        #1700 rst_n = 1'b0;
        #100;
        check(outputs === expected(reset_state()), $sformatf("after rst_n fell in TRACK: %s", outputs_text(outputs)));
        edges(2);
        @(negedge clk);
        #100 rst_n = 1'b1;
        do edges(1); while (!boost_at(edge_n));
        edges(3);
        @(negedge clk);
        #1700 rst_n = 1'b0;
        #100;
        check(outputs === expected(reset_state()), $sformatf("after rst_n fell in CHARGE: %s", outputs_text(outputs)));
        edges(2);
        @(negedge clk);
        #100 rst_n = 1'b1;
        start = edge_n + 1;
        follow(200, settle, ready_edge);
        check(settle > 0 && count_at(settle) == RESET_COUNT,
              $sformatf("count %0d at SETTLE after reset", settle > 0 ? count_at(settle) : -1));
        check_wake("wake-up after reset", start, settle, ready_edge, 1);
      end

      // Decisions changing at the rising edge after ready
      // First one sample below and one above the window at each of 2 ps before, at and 2 ps after
      // the edge, each held for two samples between runs of 10 in-window samples, then 400
      // samples of a seeded random walk of the rail's side, each changing at one of those instants
      // or after a falling edge.
      else if (name == "edge") begin
        begin_case("decisions changing at the rising edge after ready");
        reset_release();
        wake(200, start, settle, ready_edge);
        check_wake("wake-up", start, settle, ready_edge, 1);
        for (int i = 0; i < 3; i++)
          for (int up = 1; up >= 0; up--) begin
            repeat (10) forced_edge(1'b0, 1'b0, -PERIOD / 2 + 100.0);
            last = count_at(edge_n);
            forced_edge(up, !up, offsets[i]);
            forced_edge(up, !up, -PERIOD / 2 + 100.0);
            repeat (10) forced_edge(1'b0, 1'b0, -PERIOD / 2 + 100.0);
            #1100;
            $display("  %s changing %0.3f ps from the edge: count %0d to %0d", up ? "lo" : "hi", offsets[i], last,
                     count_at(edge_n));
            check(count_at(edge_n) == last + (up ? 2 : -1),
                  $sformatf("%s changing %0.3f ps from the edge moved the count from %0d to %0d", up ? "lo" : "hi",
                            offsets[i], last, count_at(edge_n)));
          end
        seed = 7;
        segment = 0;
        for (int n = 0; n < EDGE_CASES; n++) begin
          if (segment == 0) begin
            where = $dist_uniform(seed, 0, 2);
            lo_next = where == 0;
            hi_next = where == 2;
            segment = $dist_uniform(seed, 1, 12);
          end
          segment--;
          offset = $dist_uniform(seed, 0, 3) == 0 ? -PERIOD / 2 + 100.0 : offsets[$dist_uniform(seed, 0, 2)];
          forced_edge(lo_next, hi_next, offset);
        end
        #1100;
        check(!reference_lost, "the reference was lost in the random samples");
      end

      // Samples outside the window through SETTLE and inside the in-window run before ready
      // The decisions are forced from the edge after SETTLE starts: 11 samples alternately below
      // and above the window, which SETTLE must ignore, then three inside and one above (a step
      // down), six inside through its lockout, two inside and one below (a step up), six inside
      // through its lockout, and inside from then on, after which outer and then ready must rise.
      else if (name == "interrupted") begin
        begin_case("out-of-window samples in SETTLE and in the run before ready");
        reset_release();
        set_en(1'b1);
        do edges(1); while (!converting_at(edge_n));
        settle = edge_n;
        for (int k = 0; k < 11; k++)
          forced_edge(k % 2 == 0, k % 2 == 1, -PERIOD / 2 + 100.0);
        repeat (3) forced_edge(1'b0, 1'b0, -PERIOD / 2 + 100.0);
        forced_edge(1'b0, 1'b1, -PERIOD / 2 + 100.0);
        repeat (8) forced_edge(1'b0, 1'b0, -PERIOD / 2 + 100.0);
        forced_edge(1'b1, 1'b0, -PERIOD / 2 + 100.0);
        repeat (14) forced_edge(1'b0, 1'b0, -PERIOD / 2 + 100.0);
        #1100;
        check(count_at(settle + 12) == RESET_COUNT, "the count moved in SETTLE");
        ready_edge = -1;
        for (int e = settle; e <= edge_n; e++)
          if (ready_edge < 0 && ready_at(e)) ready_edge = e;
        $display("  SETTLE at edge %0d, ready at edge %0d, count %0d", settle, ready_edge, count_at(edge_n));
        // The step down decodes at SETTLE + 16, the step up 9 edges later, outer rises 10 edges
        // after that and ready 2 edges after outer
        check(ready_edge == settle + 16 + 9 + 10 + 2,
              $sformatf("ready at edge %0d, %0d edges after SETTLE starts", ready_edge, ready_edge - settle));
        check(count_at(edge_n) == RESET_COUNT + 1, $sformatf("count %0d, expected %0d", count_at(edge_n),
                                                             RESET_COUNT + 1));
        release dut.control.lo;
        release dut.control.hi;
      end

      else
        $fatal(1, "unknown case %s", name);

    edges(2);
    $display("logic bench: %0d checks, %0d failed", checks, failed);
    $finish;
  end

  // Stop a case that hangs; without its summary line the run counts as failed
  initial begin
    #(PERIOD * (MAX_EDGES - 10));
    $display("logic bench: case %s ran past %0d edges", name, MAX_EDGES - 10);
    $finish;
  end

endmodule
