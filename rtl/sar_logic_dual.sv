// SAR logic of arorangesar_dual: one sar_sequencer for both channels and a
// sar_register for each, so channel A (I) and channel B (Q) leave reset on the
// same clock edge and convert in lockstep. They share trk, trk_top and eoc,
// and each has its own comparator input, DAC controls and serial output.
`timescale 1ns / 1ps
module sar_logic_dual (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       cmp_a,
  input  logic       cmp_b,
  output logic       trk,
  output logic       trk_top,
  output logic [6:0] hi_a,
  output logic [6:0] lo_a,
  output logic [6:0] hi_b,
  output logic [6:0] lo_b,
  output logic       eoc,
  output logic       dout_a,
  output logic       dout_b
);

  logic       reset_n;
  logic [3:0] state;
  logic [3:0] state_next;

  sar_sequencer sequencer (
    .clk       (clk),
    .rst_n     (rst_n),
    .reset_n   (reset_n),
    .state     (state),
    .state_next(state_next),
    .trk       (trk),
    .trk_top   (trk_top),
    .eoc       (eoc)
  );

  sar_register channel_a (
    .clk       (clk),
    .reset_n   (reset_n),
    .state     (state),
    .state_next(state_next),
    .cmp       (cmp_a),
    .hi        (hi_a),
    .lo        (lo_a),
    .dout      (dout_a)
  );

  sar_register channel_b (
    .clk       (clk),
    .reset_n   (reset_n),
    .state     (state),
    .state_next(state_next),
    .cmp       (cmp_b),
    .hi        (hi_b),
    .lo        (lo_b),
    .dout      (dout_b)
  );

endmodule
