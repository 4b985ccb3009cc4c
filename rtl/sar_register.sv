// Successive-approximation register of one channel, stepped by sar_sequencer.
// In states 3 to 10 it takes one comparator decision per clock, and each of
// the first seven sets one capacitor pair of the DAC through hi and lo. The
// finished word is shifted out on dout, MSB first, during the next conversion.
`timescale 1ns / 1ps
module sar_register (
  input  logic       clk,
  input  logic       reset_n,
  input  logic [3:0] state,
  input  logic [3:0] state_next,
  input  logic       cmp,
  output logic [6:0] hi,
  output logic [6:0] lo,
  output logic       dout
);

  localparam logic [3:0] SAMPLE_STATE = 4'd3;

  // Decisions and DAC controls
  // In states 3 to 9 the comparator result is bit 10 - state and sets
  // capacitor 9 - state. The decision of state 10 is the LSB and moves no
  // capacitor.
  logic [7:1] result;
  logic [7:0] word;
  logic       sets_capacitor;
  logic [2:0] bit_index;
  logic [2:0] capacitor_index;

  assign sets_capacitor  = (state >= SAMPLE_STATE) && (state <= 4'd9);
  assign bit_index       = 3'(4'd10 - state);
  assign capacitor_index = 3'(4'd9 - state);

  always_ff @(posedge clk or negedge reset_n) begin
    if (!reset_n) begin
      result <= 7'd0;
      hi     <= 7'd0;
      lo     <= 7'd0;
    end else if (state == 4'd10) begin
      result <= 7'd0;
      hi     <= 7'd0;
      lo     <= 7'd0;
    end else if (sets_capacitor) begin
      result[bit_index]   <= cmp;
      hi[capacitor_index] <= cmp;
      lo[capacitor_index] <= !cmp;
    end
  end

  // Output word and serial data
  always_ff @(posedge clk or negedge reset_n) begin
    if (!reset_n) begin
      word <= 8'd0;
      dout <= 1'b0;
    end else begin
      if (state == 4'd10)
        word <= {result[7:1], cmp};
      dout <= (state_next <= 4'd7) ? word[3'(4'd7 - state_next)] : 1'b0;
    end
  end

endmodule
