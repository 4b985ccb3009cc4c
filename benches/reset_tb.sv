// Reset test of the SAR logic alone: no output may stay unknown once rst_n is low
`timescale 1ns / 1ps
module reset_tb;

  localparam real PERIOD_NS = 1e9 / 120e6;
  localparam real HALF_NS = PERIOD_NS / 2;
  localparam int CASES = 6;
  localparam int OUTPUTS = 18;
  localparam int MAX_LISTED = 20;

  // Power-up
  // Case i holds the clock low, high or at x (i / 2), with rst_n starting at x
  // or high (i % 2). Declaration values raise no event in Icarus, so the clock
  // has no edge until the test starts it.
  logic [CASES-1:0] clk = 6'bxx1100;
  logic [CASES-1:0] rst_n = 6'b1x1x1x;
  logic [CASES-1:0] cmp;
  logic [CASES-1:0] trk, trk_top, eoc, dout;
  logic [6:0]       hi [CASES];
  logic [6:0]       lo [CASES];

  for (genvar i = 0; i < CASES; i++) begin : cases
    sar_logic dut (
      .clk    (clk[i]),
      .rst_n  (rst_n[i]),
      .cmp    (cmp[i]),
      .trk    (trk[i]),
      .trk_top(trk_top[i]),
      .hi     (hi[i]),
      .lo     (lo[i]),
      .eoc    (eoc[i]),
      .dout   (dout[i])
    );
  end

  function automatic string case_name(int i);
    string clock [3];
    clock = '{"clock low", "clock high", "clock at x"};
    return $sformatf("%s, rst_n from %s", clock[i / 2], (i % 2) ? "1" : "x");
  endfunction

  function automatic string output_name(int bit_index);
    if (bit_index == 17) return "trk";
    if (bit_index == 16) return "trk_top";
    if (bit_index >= 9) return $sformatf("hi[%0d]", bit_index - 9);
    if (bit_index >= 2) return $sformatf("lo[%0d]", bit_index - 2);
    if (bit_index == 1) return "eoc";
    return "dout";
  endfunction

  function automatic logic [OUTPUTS-1:0] outputs_of(int i);
    return {trk[i], trk_top[i], hi[i], lo[i], eoc[i], dout[i]};
  endfunction

  // Tallies
  int reset_checks = 0;
  int listed = 0;
  bit finished = 1'b0;
  bit [OUTPUTS-1:0] unknown [CASES];

  task automatic check_outputs(string when);
    logic [OUTPUTS-1:0] value;
    for (int i = 0; i < CASES; i++) begin
      value = outputs_of(i);
      for (int b = 0; b < OUTPUTS; b++) begin
        reset_checks++;
        if (value[b] !== 1'b0 && value[b] !== 1'b1 && !unknown[i][b]) begin
          unknown[i][b] = 1'b1;
          listed++;
          if (listed <= MAX_LISTED)
            $display("UNKNOWN %s: %s is %b at %0.3f ns (%s)", case_name(i), output_name(b), value[b], $realtime, when);
        end
      end
    end
  endtask

  int clock_changes = 0;
  always @(clk) clock_changes++;

  initial begin
    int seed;
    seed = 7;
    foreach (unknown[i]) unknown[i] = '0;

    // The registers must start unknown, or the test proves nothing.
    #5;
    for (int i = 0; i < CASES; i++)
      if (outputs_of(i) !== {OUTPUTS{1'bx}})
        $fatal(1, "reset_tb: %s starts with known outputs %b", case_name(i), outputs_of(i));

    // reset with the clock stopped and cmp at x
    #5;
    rst_n = '0;
    #0.001;
    check_outputs("rst_n just fallen");
    #1;
    check_outputs("1 ns after rst_n fell");
    #100;
    check_outputs("100 ns after rst_n fell");
    if (clock_changes != 0) $fatal(1, "reset_tb: the clock moved before it was started");

    // clock started, reset still held, cmp still x
    #10;
    clk = '0;
    repeat (4) begin
      #(HALF_NS);
      clk = '1;
      #(HALF_NS / 2);
      check_outputs("clock running in reset");
      #(HALF_NS / 2);
      clk = '0;
    end

    // release in the low phase, then three conversions with cmp driven
    #(HALF_NS / 2);
    rst_n = '1;
    for (int i = 0; i < CASES; i++) cmp[i] = $random(seed);
    #(HALF_NS / 2);
    repeat (40) begin
      clk = '1;
      #(HALF_NS / 2);
      check_outputs("after release, clock high");
      #(HALF_NS / 2);
      clk = '0;
      #(HALF_NS / 2);
      check_outputs("after release, clock low");
      for (int i = 0; i < CASES; i++) cmp[i] = $random(seed);
      #(HALF_NS / 2);
    end

    finished = 1'b1;
    $finish;
  end

  final
    if (finished) begin
      int count;
      count = 0;
      foreach (unknown[i]) count += $countones(unknown[i]);
      $display("reset_unknown_outputs = %0d", count);
      $display("reset_checks = %0d", reset_checks);
    end

endmodule
