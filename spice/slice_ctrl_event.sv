// Slice control as an event model for whole-IP benches

`timescale 1ns/1ps

module slice_ctrl_event (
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

  localparam real CLOCK_TO_OUTPUT = 0.3;

  logic [15:0] slice_on_gates;
  logic        bleed_hold_gates, pd_gates, conv_en_gates, ready_gates, boost_gates,
               outer_gates;

  // Synthesised gate netlist, cell functions from the kit's Liberty file
  slice_ctrl gates (
    .clk, .rst_n, .en, .lo, .hi,
    .slice_on(slice_on_gates), .bleed_hold(bleed_hold_gates), .pd(pd_gates),
    .conv_en(conv_en_gates), .ready(ready_gates), .boost(boost_gates),
    .outer(outer_gates)
  );

  // Delay the outputs
  // The netlist has no cell delays, so each output lags its clock edge by a flop and a gate
  // at the typical corner.
  assign #(CLOCK_TO_OUTPUT) slice_on   = slice_on_gates;
  assign #(CLOCK_TO_OUTPUT) bleed_hold = bleed_hold_gates;
  assign #(CLOCK_TO_OUTPUT) pd         = pd_gates;
  assign #(CLOCK_TO_OUTPUT) conv_en    = conv_en_gates;
  assign #(CLOCK_TO_OUTPUT) ready      = ready_gates;
  assign #(CLOCK_TO_OUTPUT) boost      = boost_gates;
  assign #(CLOCK_TO_OUTPUT) outer      = outer_gates;

endmodule
