// Slice control reset test

`timescale 1ns/1ps

module logic_reset_tb;

  localparam real PERIOD = 5.0;

  logic        clk = 1'b0, rst_n = 1'bx, en = 1'bx, lo = 1'bx, hi = 1'bx;
  wire  [15:0] slice_on;
  wire         bleed_hold, pd, conv_en, ready, boost, outer;

  slice_ctrl dut (.clk, .rst_n, .en, .lo, .hi, .slice_on, .bleed_hold, .pd, .conv_en, .ready, .boost, .outer);

  // Every output as one net
  // Icarus 13 reads $isunknown of a concatenation of nets as 1 even when every bit is known.
  wire [21:0] outputs = {slice_on, bleed_hold, pd, conv_en, ready, boost, outer};

  always #(PERIOD / 2) clk = ~clk;

  // Bits that were ever unknown once rst_n has been asserted
  logic [21:0] unknown = '0;
  int          looks = 0;
  bit          armed = 1'b0;

  task automatic look(input string where);
    looks++;
    for (int k = 0; k < 22; k++)
      if ($isunknown(outputs[k]) && !unknown[k]) begin
        unknown[k] = 1'b1;
        $display("  unknown output bit %0d %s: %b", k, where, outputs);
      end
  endtask

  always @(posedge clk)
    if (armed) begin
      #1;
      look($sformatf("at %0t", $time));
    end

  // Inputs change just after a falling edge
  task automatic at_fall;
    @(negedge clk);
    #0.1;
  endtask

  initial begin
    // Power up with every flop and input unknown, then assert rst_n
    $display("reset test on the %s", `ifdef GATES "gate netlist" `else "RTL" `endif);
    #3.3;
    rst_n = 1'b0;
    #0.5;
    armed = 1'b1;
    look("as rst_n falls");
    repeat (3) at_fall();

    // Leave reset with en low and the window's decisions still unknown
    en = 1'b0;
    at_fall();
    rst_n = 1'b1;
    repeat (6) at_fall();

    // Wake up: the window reads low through BIAS and CHARGE, then inside its window
    en = 1'b1;
    lo = 1'b1;
    hi = 1'b0;
    repeat (30) at_fall();
    lo = 1'b0;
    repeat (40) at_fall();

    // Power down and assert rst_n once more while converting
    en = 1'b0;
    repeat (6) at_fall();
    en = 1'b1;
    repeat (40) at_fall();
    rst_n = 1'b0;
    #0.5;
    look("as rst_n falls while converting");
    repeat (3) at_fall();
    rst_n = 1'b1;
    repeat (4) at_fall();

    $display("reset test: %0d looks, %0d outputs unknown", looks, $countones(unknown));
    $finish;
  end

endmodule
