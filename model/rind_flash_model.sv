// rind-flash real-number model

`timescale 1ps/1fs

module rind_flash_model #(
  parameter        PARAMETERS   = "rind_flash_model.par",
  parameter real   OFFSET_SIGMA = 0.0,
  parameter int    SEED         = 1
) (
  input  real        vdd,
  input  real        inp,
  input  real        inn,
  input  real        refp,
  input  real        refn,
  input  logic       clk,
  input  logic       en,
  input  logic       rst_n,
  output logic [3:0] code,
  output logic       ready,
  output real        supply_charge
);

  localparam real STEP = 25.0;          // ps
  localparam int  RAIL_POINTS = 131;    // tables on 0 to 1.30 V in 10 mV steps
  localparam real RAIL_PITCH = 0.01;
  localparam int  SHAPE_BINS = 20;
  localparam int  STARTUP_POINTS = 401; // 1 ns apart
  localparam int  WINDOW_POINTS = 61;   // 0.875 to 0.935 V in 1 mV steps

  // Parameters of one corner
  // Each comes from the block run named beside it, made by the model bench at that corner.
  real supply_nominal;                        // corner supply of the block runs
  localparam int SLICE = 0;                   // core: one slice on, supply to rail, A
  localparam int BOOST = 1;                   // core: the CHARGE boost, A
  localparam int HELD = 2;                    // core: OTA and divider with the bleed held, A
  localparam int BLEED = 3;                   // core: bleed at rest for a forced rail, A
  localparam int OFF = 4;                     // core: discharge device and leakage in power-down, A
  real rail_table [0:4][0:RAIL_POINTS-1];
  real bias_startup [0:STARTUP_POINTS-1];     // core: slice current after pd falls, share of final
  real bleed_lag;                             // core: pole of the bleed's transconductance, s
  real bleed_floor;                           // core: bleed current that the hold leaves, fitted to the drain run, A
  real rail_capacitance;                      // core: rail admittance above the loop's pole, F
  real supply_capacitance_on;                 // core: rail to supply, per slice on, F
  real supply_capacitance_off;                // core: rail to supply, per slice off, F
  real bias_current;                          // core: bias draw from the supply, A
  real code_charge [0:15];                    // converter: charge per cycle of a steady code, C
  real toggle_charge;                         // converter: extra charge per comparator that flips, C
  real converter_rail;                        // converter: rail of its block run, V
  real current_shape [0:SHAPE_BINS-1];        // converter: share of a cycle's charge per bin
  real threshold_offset [1:15];               // converter: DC threshold less its ideal value, V
  real input_lag;                             // converter: input low-pass seen at the decision, s
  real aperture;                              // converter: decision instant after the edge, s
  real clock_charge;                          // converter: clock buffers' supply charge per cycle, C
  real window_threshold [0:3];                // window: outer lo, outer hi, inner lo, inner hi, V
  real window_lag;                            // window: preamp's lag behind the rail, s
  real window_rail_conductance;               // window: its divider's load on the rail, S
  real window_charge [0:1][0:WINDOW_POINTS-1]; // window: supply charge per cycle, inner and outer taps, C
  real logic_charge;                          // slice control: supply charge per quiet cycle, C
  real logic_toggle_charge;                   // slice control: extra charge per flop toggled, C

  // Read the parameter file
  // A line is a name, a count and that many values; every name must appear exactly once. A line
  // whose first word is # is a comment.
  localparam int NAMES = 28;
  int seen [0:NAMES-1];
  int fd;

  task automatic expect_count(input logic [8*32-1:0] name, input int count);
    int number;
    if ($fscanf(fd, "%d", number) != 1 || number != count)
      $fatal(1, "%s: %s needs %0d values", PARAMETERS, name, count);
  endtask

  function automatic real value(input logic [8*32-1:0] name);
    real number;
    if ($fscanf(fd, "%f", number) != 1)
      $fatal(1, "%s: %s: a value is unreadable", PARAMETERS, name);
    return number;
  endfunction

  initial begin : load
    int index;
    logic [8*32-1:0] name;
    logic [8*200-1:0] comment;
    fd = $fopen(PARAMETERS, "r");
    if (fd == 0)
      $fatal(1, "%s: no such parameter file", PARAMETERS);
    for (int k = 0; k < NAMES; k++)
      seen[k] = 0;
    while ($fscanf(fd, "%s", name) == 1) begin
      index = -1;
      if (name == "#") begin
        void'($fgets(comment, fd));
        continue;
      end
      if (name == "supply_nominal") begin index = 0;  expect_count(name, 1); supply_nominal = value(name); end
      else if (name == "slice_current") begin index = 1;  expect_count(name, RAIL_POINTS); for (int k = 0; k < RAIL_POINTS; k++) rail_table[SLICE][k] = value(name); end
      else if (name == "boost_current") begin index = 2;  expect_count(name, RAIL_POINTS); for (int k = 0; k < RAIL_POINTS; k++) rail_table[BOOST][k] = value(name); end
      else if (name == "held_sink") begin index = 3;  expect_count(name, RAIL_POINTS); for (int k = 0; k < RAIL_POINTS; k++) rail_table[HELD][k] = value(name); end
      else if (name == "bleed_static") begin index = 4;  expect_count(name, RAIL_POINTS); for (int k = 0; k < RAIL_POINTS; k++) rail_table[BLEED][k] = value(name); end
      else if (name == "off_sink") begin index = 5;  expect_count(name, RAIL_POINTS); for (int k = 0; k < RAIL_POINTS; k++) rail_table[OFF][k] = value(name); end
      else if (name == "bias_startup") begin index = 6;  expect_count(name, STARTUP_POINTS); for (int k = 0; k < STARTUP_POINTS; k++) bias_startup[k] = value(name); end
      else if (name == "bleed_lag") begin index = 7;  expect_count(name, 1); bleed_lag = value(name); end
      else if (name == "rail_capacitance") begin index = 8;  expect_count(name, 1); rail_capacitance = value(name); end
      else if (name == "supply_capacitance_on") begin index = 9;  expect_count(name, 1); supply_capacitance_on = value(name); end
      else if (name == "supply_capacitance_off") begin index = 10; expect_count(name, 1); supply_capacitance_off = value(name); end
      else if (name == "bias_current") begin index = 11; expect_count(name, 1); bias_current = value(name); end
      else if (name == "code_charge") begin index = 12; expect_count(name, 16); for (int k = 0; k < 16; k++) code_charge[k] = value(name); end
      else if (name == "converter_rail") begin index = 13; expect_count(name, 1); converter_rail = value(name); end
      else if (name == "current_shape") begin index = 14; expect_count(name, SHAPE_BINS); for (int k = 0; k < SHAPE_BINS; k++) current_shape[k] = value(name); end
      else if (name == "threshold_offset") begin index = 15; expect_count(name, 15); for (int k = 1; k <= 15; k++) threshold_offset[k] = value(name); end
      else if (name == "input_lag") begin index = 16; expect_count(name, 1); input_lag = value(name); end
      else if (name == "aperture") begin index = 17; expect_count(name, 1); aperture = value(name); end
      else if (name == "clock_charge") begin index = 18; expect_count(name, 1); clock_charge = value(name); end
      else if (name == "window_threshold") begin index = 19; expect_count(name, 4); for (int k = 0; k < 4; k++) window_threshold[k] = value(name); end
      else if (name == "window_lag") begin index = 20; expect_count(name, 1); window_lag = value(name); end
      else if (name == "window_charge_inner") begin index = 21; expect_count(name, WINDOW_POINTS); for (int k = 0; k < WINDOW_POINTS; k++) window_charge[0][k] = value(name); end
      else if (name == "window_charge_outer") begin index = 22; expect_count(name, WINDOW_POINTS); for (int k = 0; k < WINDOW_POINTS; k++) window_charge[1][k] = value(name); end
      else if (name == "logic_charge") begin index = 23; expect_count(name, 1); logic_charge = value(name); end
      else if (name == "logic_toggle_charge") begin index = 24; expect_count(name, 1); logic_toggle_charge = value(name); end
      else if (name == "bleed_floor") begin index = 26; expect_count(name, 1); bleed_floor = value(name); end
      else if (name == "window_rail_conductance") begin index = 27; expect_count(name, 1); window_rail_conductance = value(name); end
      else if (name == "toggle_charge") begin index = 25; expect_count(name, 1); toggle_charge = value(name); end
      else $fatal(1, "%s: unknown parameter %0s", PARAMETERS, name);
      seen[index] = seen[index] + 1;
    end
    $fclose(fd);
    for (int k = 0; k < NAMES; k++)
      if (seen[k] != 1)
        $fatal(1, "%s: parameter %0d given %0d times", PARAMETERS, k, seen[k]);
  end

  // Hold a table position inside its points
  // A position past the last point stops just short of it, so that the point above stays in the table.
  function automatic real clamp(input real position, input int points);
    if (position <= 0.0)
      return 0.0;
    if (position >= points - 1)
      return points - 1 - 1.0e-9;
    return position;
  endfunction

  // Interpolate a rail table
  function automatic real on_rail(input int curve, input real volts);
    real position;
    int below;
    position = clamp(volts / RAIL_PITCH, RAIL_POINTS);
    below = $rtoi(position);
    return rail_table[curve][below] + (position - below) * (rail_table[curve][below + 1] - rail_table[curve][below]);
  endfunction

  // Window's supply charge of one decision
  // The latch draws most near a threshold, where it resolves slowest.
  function automatic real window_draw(input logic taps, input real volts);
    real position;
    int below;
    position = clamp((volts - 0.875) / 0.001, WINDOW_POINTS);
    below = $rtoi(position);
    return window_charge[taps][below] + (position - below) * (window_charge[taps][below + 1] - window_charge[taps][below]);
  endfunction

  // Slice control, the product's own RTL
  logic [15:0] slice_on;
  logic        bleed_hold, pd, conv_en, boost, outer, lo, hi;

  slice_ctrl control (
    .clk(clk), .rst_n(rst_n), .en(en), .lo(lo), .hi(hi),
    .slice_on(slice_on), .bleed_hold(bleed_hold), .pd(pd), .conv_en(conv_en),
    .ready(ready), .boost(boost), .outer(outer)
  );

  // State of the analog parts
  real rail = 0.0;          // V
  real bleed = 0.0;         // A
  real bleed_log = 0.0;
  real seen_input = 0.0;    // V, differential input after the comparators' low-pass
  real seen_rail = 0.0;     // V, rail as the window's preamp sees it
  real bias_share = 0.0;
  real converter_charge = 0.0;   // C, the converter's charge of the cycle that has just ended
  real supply_accumulated = 0.0;
  real converter_accumulated = 0.0;
  real cycle_charge = 0.0;       // C, the converter's charge in the running cycle
  real edge_time = 0.0;          // ps
  real pd_fall_time = 0.0;       // ps
  real offset [1:15];
  logic converting = 1'b0;

  // Load on the rail beyond the converter's, A
  // Nothing in the model drives it. A testbench sets it, as the transistor benches hang a load on
  // the rail; a negative value feeds the rail.
  real rail_load = 0.0;

  // Offset of the bleed loop's rest point, V
  // Nothing in the model drives it either. A testbench sets it to move the rest point at every
  // count as an offset of the OTA or of its divider does, since the bleed then follows the rail
  // less this offset.
  real rest_shift = 0.0;

  initial supply_charge = 0.0;

  // Draw the comparators' mismatch
  initial begin : draw
    int state;
    state = SEED;
    for (int k = 1; k <= 15; k++)
      offset[k] = OFFSET_SIGMA * $dist_normal(state, 0, 1000000) / 1.0e6;
  end

  always @(negedge pd)
    pd_fall_time = $realtime;

  // Warn when the supply differs from the one characterised
  // The parameters hold one corner's supply, so a model run at another supply needs its own file.
  always @(posedge en)
    if (vdd > 1.01 * supply_nominal || vdd < 0.99 * supply_nominal)
      $display("rind_flash_model: warning: supply %.3f V, parameters made at %.3f V", vdd, supply_nominal);

  // Integrate the rail
  // Forward Euler in steps of 25 ps. The rail's charge balance: the slices and the boost feed it,
  // and the OTA with its divider, the bleed and the converter draw from it into Crail.
  always #(STEP) begin : integrate
    real dt, supply, into, sink, drain, load, position, slices, count, step_rail, target;
    int bin;
    dt = STEP * 1.0e-12;

    // Bias and slice current, from the start-up run
    position = (pd ? 0.0 : ($realtime - pd_fall_time) / 1000.0);
    if (pd)
      bias_share = 0.0;
    else if (position >= STARTUP_POINTS - 1)
      bias_share = bias_startup[STARTUP_POINTS - 1];
    else
      bias_share = bias_startup[$rtoi(position)];
    count = $countones(slice_on);
    slices = bias_share * count * on_rail(SLICE, rail);
    into = slices + (boost ? on_rail(BOOST, rail) : 0.0);

    // Sinks: discharge in power-down, else the OTA and divider and the bleed
    // The OTA's output pole lags the bleed's gate, and the bleed's current is near exponential in
    // its gate, so the log of the current follows the log of its static value through that pole.
    // Small steps see one pole of bleed_lag, and a large overdrive drains and shuts off faster.
    // The hold switch empties the bleed at once and leaves its log at the floor.
    if (pd || bleed_hold) begin
      sink = on_rail(pd ? OFF : HELD, rail) + window_rail_conductance * rail;
      bleed = 0.0;
      bleed_log = $ln(bleed_floor);
    end else begin
      sink = on_rail(HELD, rail) + window_rail_conductance * rail;
      target = on_rail(BLEED, rail - rest_shift);
      bleed_log = bleed_log + ($ln(target > bleed_floor ? target : bleed_floor) - bleed_log) * dt / bleed_lag;
      bleed = $exp(bleed_log);
    end
    drain = sink + bleed + rail_load;

    // Converter, its cycle's charge spread over the measured shape and scaled with the rail
    bin = $rtoi(($realtime - edge_time) / (5000.0 / SHAPE_BINS));
    load = 0.0;
    if (converting && bin < SHAPE_BINS)
      load = cycle_charge * (rail / converter_rail) * current_shape[bin] / (5.0e-9 / SHAPE_BINS);
    converter_accumulated = converter_accumulated + load * dt;

    // Rail, then the supply current through the slices and the rail's coupling to the supply side
    step_rail = (into - drain - load) * dt / rail_capacitance;
    rail = rail + step_rail;
    if (rail < 0.0)
      rail = 0.0;
    supply = into + (pd ? 0.0 : bias_current);
    supply_accumulated = supply_accumulated + supply * dt
      - (count * supply_capacitance_on + (16 - count) * supply_capacitance_off) * step_rail;

    // Low-pass the input and the rail as the comparators and the window's preamp see them
    seen_input = seen_input + ((inp - inn) - seen_input) * dt / input_lag;
    seen_rail = seen_rail + (rail - seen_rail) * dt / window_lag;
  end

  // Convert at each rising edge while the converter's clock runs
  // The code register takes the previous decision at the edge, and the comparators decide after
  // the aperture delay on the thresholds of the ladder with their own offsets.
  logic [3:0] decided = 4'd0;

  always @(posedge clk) begin : convert
    logic [15:0] thermometer;
    logic [15:0] corrected;
    logic [3:0]  binary;
    real         span;

    // End the cycle: the supply's and the converter's charges, then the quiet logic and the clock
    supply_charge = supply_accumulated;
    converter_charge = converter_accumulated;
    supply_accumulated = clock_charge;
    converter_accumulated = 0.0;
    edge_time = $realtime;

    converting = conv_en;
    if (conv_en && rail > 0.5 * converter_rail)
      code <= decided;
    else if (rail <= 0.5 * converter_rail)
      code <= 4'd0;

    if (conv_en) begin
      #(aperture * 1.0e12);
      span = refp - refn;
      thermometer = 16'd1;
      for (int k = 1; k <= 15; k++)
        thermometer[k] = seen_input > (k - 8) * span / 8.0 + threshold_offset[k] + offset[k];

      // Correct bubbles with three-input majority, then encode the one-hot top
      corrected = 16'd1;
      for (int k = 1; k <= 15; k++)
        corrected[k] = (thermometer[k - 1] & thermometer[k]) | (thermometer[k] & (k < 15 ? thermometer[k + 1] : 1'b0))
                     | (thermometer[k - 1] & (k < 15 ? thermometer[k + 1] : 1'b0));
      binary = 4'd0;
      for (int k = 0; k <= 15; k++)
        if (corrected[k] && (k == 15 || !corrected[k + 1]))
          binary = binary | k[3:0];
      cycle_charge = code_charge[binary] + toggle_charge * (binary > decided ? binary - decided : decided - binary);
      decided = binary;
    end else
      cycle_charge = 0.0;
  end

  // Sample the rail at the falling edge
  always @(negedge clk) begin
    real low, high;
    low = outer ? window_threshold[0] : window_threshold[2];
    high = outer ? window_threshold[1] : window_threshold[3];
    supply_accumulated = supply_accumulated + window_draw(outer, seen_rail);
    #300;
    lo = seen_rail < low;
    hi = seen_rail > high;
  end

  // Count the slice control's toggled flops at each edge
  // A testbench that puts the gate netlist in place of the RTL names its flops' outputs in
  // SLICE_CTRL_FLOPS.
`ifndef SLICE_CTRL_FLOPS
`define SLICE_CTRL_FLOPS {control.en_meta, control.en_sync, control.lo_q, control.hi_q, control.on, \
  control.boost, control.converting, control.outer, control.confirmed, control.timer, control.level}
`endif
  logic [127:0] flops, flops_before = '0;

  assign flops = 128'(`SLICE_CTRL_FLOPS);

  always @(posedge clk) begin
    #1;
    supply_accumulated = supply_accumulated + logic_charge + logic_toggle_charge * $countones(flops ^ flops_before);
    flops_before = flops;
  end

  initial begin
    lo = 1'b1;
    hi = 1'b0;
    code = 4'd0;
  end

endmodule
