// Successive-approximation logic of arorangesar. A counter runs through 12
// states per conversion on the rising clock: four of tracking, then eight
// comparator decisions, each of which sets one capacitor pair of the DAC.
// The finished word is shifted out on dout, MSB first, during the next
// conversion, and eoc marks the clock before its first bit. Reset is
// asserted asynchronously and released on a clock edge.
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

  localparam logic [3:0] LAST_STATE = 4'd11;
  localparam logic [3:0] SAMPLE_STATE = 4'd3;

  // Reset release synchroniser
  logic [1:0] reset_sync;
  logic       reset_n;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) reset_sync <= 2'b00;
    else        reset_sync <= {reset_sync[0], 1'b1};
  end

  assign reset_n = reset_sync[1];

  // State counter
  logic [3:0] state;
  logic [3:0] state_next;

  assign state_next = (state == LAST_STATE) ? 4'd0 : state + 4'd1;

  always_ff @(posedge clk or negedge reset_n) begin
    if (!reset_n) state <= 4'd0;
    else          state <= state_next;
  end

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

  // Output word, end of conversion and serial data
  always_ff @(posedge clk or negedge reset_n) begin
    if (!reset_n) begin
      word <= 8'd0;
      eoc  <= 1'b0;
      dout <= 1'b0;
    end else begin
      if (state == 4'd10)
        word <= {result[7:1], cmp};
      eoc  <= (state == 4'd10);
      dout <= (state_next <= 4'd7) ? word[3'(4'd7 - state_next)] : 1'b0;
    end
  end

endmodule
