// ngspice d_cosim wrapper of the dual logic: one input and one output vector, MSB first
// ngspice's Verilator shim tests output bits with a 32-bit shift, so a 33rd bit would
// read bit 0. trk is left out: the sequencer sets it exactly as trk_top, and the deck
// drives TRK from trk_top through trk's own routed delay.
`timescale 1ns / 1ps
module sar_logic_dual_cosim (
  input  logic [3:0]  inputs,
  output logic [31:0] outputs
);

  logic [6:0] hi_a;
  logic [6:0] lo_a;
  logic [6:0] hi_b;
  logic [6:0] lo_b;
  logic       trk_top;
  logic       trk_unused;
  logic       eoc;
  logic       dout_a;
  logic       dout_b;

  sar_logic_dual core (
    .clk    (inputs[3]),
    .rst_n  (inputs[2]),
    .cmp_a  (inputs[1]),
    .cmp_b  (inputs[0]),
    .trk    (trk_unused),
    .trk_top(trk_top),
    .hi_a   (hi_a),
    .lo_a   (lo_a),
    .hi_b   (hi_b),
    .lo_b   (lo_b),
    .eoc    (eoc),
    .dout_a (dout_a),
    .dout_b (dout_b)
  );

  /* verilator lint_off UNUSEDSIGNAL */
  wire unused = trk_unused;
  /* verilator lint_on UNUSEDSIGNAL */

  assign outputs = {trk_top, hi_a, lo_a, hi_b, lo_b, eoc, dout_a, dout_b};

endmodule
