// Successive-approximation logic of arorangesar: one sar_sequencer and one
// sar_register. A conversion takes 12 clocks, four of tracking and eight
// comparator decisions, and its word leaves on dout, MSB first, during the
// next one, with eoc high on the clock before its first bit.
`timescale 1ns / 1ps
module sar_logic (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       cmp,
  output logic       trk,
  output logic       trk_top,
  output logic [6:0] hi,
  output logic [6:0] lo,
  output logic       eoc,
  output logic       dout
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

  sar_register channel (
    .clk       (clk),
    .reset_n   (reset_n),
    .state     (state),
    .state_next(state_next),
    .cmp       (cmp),
    .hi        (hi),
    .lo        (lo),
    .dout      (dout)
  );

endmodule
