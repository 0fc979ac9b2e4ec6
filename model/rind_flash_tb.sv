// rind-flash model testbench

`timescale 1ps/1fs

module rind_flash_tb #(
  parameter        PARAMETERS   = "rind_flash_model.par",
  parameter real   OFFSET_SIGMA = 0.0,
  parameter int    SEED         = 1
);

  localparam real PERIOD = 5000.0;   // ps

  real        vdd, inp, inn, refp, refn, vcm;
  logic       clk = 1'b0, en = 1'b0, rst_n = 1'b0;
  logic [3:0] code;
  logic       ready;
  real        supply_charge;

  rind_flash_model #(.PARAMETERS(PARAMETERS), .OFFSET_SIGMA(OFFSET_SIGMA), .SEED(SEED)) dut (
    .vdd(vdd), .inp(inp), .inn(inn), .refp(refp), .refn(refn), .clk(clk), .en(en), .rst_n(rst_n),
    .code(code), .ready(ready), .supply_charge(supply_charge)
  );

  // Stimulus from the command line
  // +mode=tone with +amplitude (V differential peak), +bin and +points for a coherent tone and
  // +phase (degrees); +mode=dc with +level; +mode=ramp from +level rising +slope volts a second.
  // +after=N ends N cycles after ready, +cycles=N after N cycles in all, +held=N loads a count
  // of N into the slice control before the wake-up, and +count=N holds the count at N throughout.
  // +rest_shift=V moves the bleed loop's rest point by V, as an offset of the OTA would.
  string mode = "tone", out = "model.dat";
  real   amplitude = 0.0, phase = 0.0, level = 0.0, slope = 0.0, rest_shift = 0.0, frequency;
  int    bin = 63, points = 128, after = 0, cycles = 0, held = 0, count = 0;
  integer fd;

  initial begin
    vdd = 1.2;
    refp = 0.75;
    refn = 0.45;
    vcm = 0.6;
    void'($value$plusargs("vdd=%f", vdd));
    void'($value$plusargs("vrefp=%f", refp));
    void'($value$plusargs("vrefn=%f", refn));
    void'($value$plusargs("vcm=%f", vcm));
    void'($value$plusargs("mode=%s", mode));
    void'($value$plusargs("amplitude=%f", amplitude));
    void'($value$plusargs("phase=%f", phase));
    void'($value$plusargs("bin=%d", bin));
    void'($value$plusargs("points=%d", points));
    void'($value$plusargs("level=%f", level));
    void'($value$plusargs("slope=%f", slope));
    void'($value$plusargs("after=%d", after));
    void'($value$plusargs("cycles=%d", cycles));
    void'($value$plusargs("held=%d", held));
    void'($value$plusargs("count=%d", count));
    void'($value$plusargs("out=%s", out));
    void'($value$plusargs("rest_shift=%f", rest_shift));
    dut.rest_shift = rest_shift;
    if (mode != "tone" && mode != "dc" && mode != "ramp")
      $fatal(1, "unknown mode %s", mode);
    if (after <= 0 && cycles <= 0)
      $fatal(1, "give +after or +cycles");
    frequency = bin * 1.0 / points / (PERIOD * 1.0e-12);
    fd = $fopen(out, "w");
    if (fd == 0)
      $fatal(1, "cannot write %s", out);
    $fdisplay(fd, "edge time_ns en ready code vin supply_fc converter_fc rail deviation count");
  end

  // Drive the input through its differential source, and watch the rail
  real vin, deviation = 0.0;
  always #(25) begin
    real seconds;
    if (dut.rail - 0.9 > deviation || 0.9 - dut.rail > deviation)
      deviation = dut.rail > 0.9 ? dut.rail - 0.9 : 0.9 - dut.rail;
    seconds = $realtime * 1.0e-12;
    if (mode == "tone")
      vin = amplitude * $sin(2.0 * 3.14159265358979 * frequency * seconds + phase * 3.14159265358979 / 180.0);
    else if (mode == "dc")
      vin = level;
    else
      vin = level + slope * seconds;
    inp = vcm + vin / 2.0;
    inn = vcm - vin / 2.0;
  end

  // Clock, reset and enable as in the transistor benches
  initial begin
    #(PERIOD / 2);
    forever begin
      clk = 1'b1;
      #(PERIOD / 2);
      clk = 1'b0;
      #(PERIOD / 2);
    end
  end

  logic [15:1] held_level;

  initial begin
    #4000 rst_n = 1'b1;
    if (count > 0) begin
      for (int k = 1; k <= 15; k++)
        held_level[k] = count > k;
      #1000 force dut.control.level = held_level;
    end else if (held > 0) begin
      for (int k = 1; k <= 15; k++)
        held_level[k] = held > k;
      #1000 force dut.control.level = held_level;
      #1000 release dut.control.level;
    end
  end

  initial #10000 en = 1'b1;

  // Cycles after ready in which the window reads the rail outside its outer thresholds
  // With the count held, these are the cycles in which the slice control would have stepped it.
  int outside = 0;
  always @(posedge clk)
    if (ready && (dut.lo || dut.hi))
      outside = outside + 1;

  // Record each cycle at its falling edge
  // en and vin are those at the rising edge, ready, the code and the charges those that the edge
  // has just registered, the rail that at the falling edge, where the window samples it, and the
  // deviation the largest distance of the rail from 0.90 V since the last record.
  int edge_count = 0, ready_edge = -1;
  real vin_edge;
  logic en_edge;

  always @(posedge clk) begin
    vin_edge = vin;
    en_edge = en;
    if (ready && ready_edge < 0)
      ready_edge = edge_count;
    edge_count = edge_count + 1;
  end

  always @(negedge clk) begin
    $fdisplay(fd, "%0d %.4f %0d %0d %0d %.6e %.6e %.6e %.6e %.6e %0d", edge_count - 1, $realtime / 1000.0, en_edge,
              ready, code, vin_edge, supply_charge * 1.0e15, dut.converter_charge * 1.0e15, dut.rail, deviation,
              $countones(dut.slice_on));
    deviation = 0.0;
    if ((after > 0 && ready_edge >= 0 && edge_count - 1 >= ready_edge + after)
        || (cycles > 0 && edge_count >= cycles)) begin
      $fclose(fd);
      $display("window outside after ready: %0d cycles", outside);
      $finish;
    end
  end

endmodule
