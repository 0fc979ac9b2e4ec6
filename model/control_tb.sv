// Slice control toggle count

`timescale 1ps/1fs

module control_tb;

  logic        clk = 1'b0, rst_n, en, lo, hi;
  logic [15:0] slice_on;
  logic        bleed_hold, pd, conv_en, ready, boost, outer;
  logic [27:0] flops, previous;
  string       stimulus = "logic_input.txt";
  integer      fd, count;

  slice_ctrl control (.*);

  assign flops = {control.en_meta, control.en_sync, control.lo_q, control.hi_q, control.on, control.boost,
                  control.converting, control.outer, control.confirmed, control.timer, control.level};

  // Apply each cycle's inputs at its falling edge, and count the flops that the next edge toggles
  initial begin
    void'($value$plusargs("stimulus=%s", stimulus));
    fd = $fopen(stimulus, "r");
    if (fd == 0)
      $fatal(1, "%s: no such file", stimulus);
    #2500;
    while ($fscanf(fd, "%d %d %d %d", rst_n, en, lo, hi) == 4) begin
      previous = flops;
      #1;
      clk = 1'b1;
      #1;
      count = count + 1;
      $display("toggles %0d %0d %0d", count, $countones(flops ^ previous), ready);
      #2498 clk = 1'b0;
      #2500;
    end
    $finish;
  end

  initial count = -1;

endmodule
