// ngspice d_cosim wrapper: one input and one output vector, MSB first
`timescale 1ns / 1ps
module sar_logic_cosim (
  input  logic [2:0]  inputs,
  output logic [17:0] outputs
);

  logic [6:0] hi;
  logic [6:0] lo;
  logic       trk;
  logic       trk_top;
  logic       eoc;
  logic       dout;

  sar_logic core (
    .clk    (inputs[2]),
    .rst_n  (inputs[1]),
    .cmp    (inputs[0]),
    .trk    (trk),
    .trk_top(trk_top),
    .hi     (hi),
    .lo     (lo),
    .eoc    (eoc),
    .dout   (dout)
  );

  assign outputs = {trk, trk_top, hi, lo, eoc, dout};

endmodule
