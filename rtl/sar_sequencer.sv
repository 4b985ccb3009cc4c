// Shared timing of the SAR logic: the reset release synchroniser, the state
// counter that runs through 12 states per conversion on the rising clock, and
// the track and end-of-conversion controls decoded from it. Every SAR register
// of a block takes its state and its synchronised reset from here, so the
// channels of a block leave reset on one edge and convert in lockstep.
`timescale 1ns / 1ps
module sar_sequencer (
  input  logic       clk,
  input  logic       rst_n,
  output logic       reset_n,
  output logic [3:0] state,
  output logic [3:0] state_next,
  output logic       trk,
  output logic       trk_top,
  output logic       eoc
);

  localparam logic [3:0] LAST_STATE = 4'd11;
  localparam logic [3:0] SAMPLE_STATE = 4'd3;

  // Reset release synchroniser
  logic [1:0] reset_sync;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) reset_sync <= 2'b00;
    else        reset_sync <= {reset_sync[0], 1'b1};
  end

  assign reset_n = reset_sync[1];

  // State counter
  assign state_next = (state == LAST_STATE) ? 4'd0 : state + 4'd1;

  always_ff @(posedge clk or negedge reset_n) begin
    if (!reset_n) state <= 4'd0;
    else          state <= state_next;
  end

  // Track phase: states 11, 0, 1 and 2
  always_ff @(posedge clk or negedge reset_n) begin
    if (!reset_n) begin
      trk     <= 1'b1;
      trk_top <= 1'b1;
    end else begin
      trk     <= (state_next == LAST_STATE) || (state_next < SAMPLE_STATE);
      trk_top <= (state_next == LAST_STATE) || (state_next < SAMPLE_STATE);
    end
  end

  // End of conversion, the clock before the word's first bit
  always_ff @(posedge clk or negedge reset_n) begin
    if (!reset_n) eoc <= 1'b0;
    else          eoc <= (state == 4'd10);
  end

endmodule
