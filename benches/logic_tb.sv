// Self-checking bench of the SAR logic inside the real-number model, noise off
`timescale 1ns / 1fs
module logic_tb;

  localparam int SEED = 20260117;
`include "logic_tb_common.svh"

  real  vinp = VCM_V;
  real  vinn = VCM_V;
  logic dout, eoc;
  real  sample_ns;

  arorangesar_model dut (
    .clk      (clk),
    .rst_n    (rst_n),
    .vinp     (vinp),
    .vinn     (vinn),
    .dout     (dout),
    .eoc      (eoc),
    .sample_ns(sample_ns)
  );

  // Reference of the logic
  // expected_state is the state after the last edge. After reset is released
  // the counter must hold 0 for the two edges of the synchroniser.
  int         expected_state = 0;
  int         sync_edges = 2;
  logic [7:0] decisions;
  real        input_v = 0.0;
  real        sampled_v;

  logic [7:0] converted_words [$];
  real        converted_inputs [$];

  // DOUT reader, armed by EOC
  int         dout_place = 8;
  logic [7:0] dout_word;

  task automatic check_reset_values(string when);
    check(dut.logic_core.state === 4'd0, $sformatf("%s: state %0d, not 0", when, dut.logic_core.state));
    check(dut.trk === 1'b1 && dut.trk_top === 1'b1,
          $sformatf("%s: trk %b trk_top %b, not both high", when, dut.trk, dut.trk_top));
    check(dut.hi === 7'd0 && dut.lo === 7'd0, $sformatf("%s: hi %b lo %b, not clear", when, dut.hi, dut.lo));
    check(eoc === 1'b0 && dout === 1'b0, $sformatf("%s: eoc %b dout %b, not low", when, eoc, dout));
  endtask

  task automatic judge_word();
    logic [7:0] word;
    real        difference_v;
    int         ideal;
    words_judged++;
    checks++;
    if (converted_words.size() == 0) begin
      fail($sformatf("word %b on DOUT after no conversion", dout_word));
      return;
    end
    word = converted_words.pop_front();
    difference_v = converted_inputs.pop_front();
    if (dout_word !== word)
      fail($sformatf("DOUT word %b, decisions %b (input %.6f V)", dout_word, word, difference_v));
    ideal = ideal_code(difference_v);
    check(!$isunknown(dout_word) && int'(dout_word) - ideal <= 1 && ideal - int'(dout_word) <= 1,
          $sformatf("DOUT word %0d, ideal code %0d (input %.6f V)", dout_word, ideal, difference_v));
    if (difference_v > VFS_V / 2 || difference_v < -VFS_V / 2)
      check(dout_word === 8'(ideal),
            $sformatf("over-range input %.3f V gave %0d, not %0d", difference_v, dout_word, ideal));
  endtask

  // Everything the logic shows half a period after an edge
  task automatic check_edge(logic reset_at_edge, logic cmp_seen, logic [6:0] hi_before, logic [6:0] lo_before);
    int         previous, decision, capacitor;
    logic [6:0] others;

    if (rst_n !== 1'b1 || reset_at_edge !== 1'b1 || sync_edges > 0) begin
      if (rst_n === 1'b1 && reset_at_edge === 1'b1) sync_edges--;
      else sync_edges = 2;
      expected_state = 0;
      check_reset_values("in reset");
    end else begin
      previous = expected_state;
      expected_state = (previous + 1) % STATES;

      check(dut.logic_core.state === 4'(expected_state),
            $sformatf("state %0d after state %0d", dut.logic_core.state, previous));
      check(dut.trk === tracking_state(expected_state) && dut.trk_top === tracking_state(expected_state),
            $sformatf("trk %b trk_top %b in state %0d", dut.trk, dut.trk_top, expected_state));

      // decisions 0 to 7 in states 3 to 10
      if (expected_state == 3) sampled_v = input_v;
      if (previous >= 3 && previous <= 10) begin
        decision = previous - 3;
        decisions[7 - decision] = cmp_seen;
        if (decision < 7) begin
          capacitor = 6 - decision;
          check(dut.hi[capacitor] === cmp_seen && dut.lo[capacitor] === !cmp_seen,
                $sformatf("decision %0d: cmp %b gave hi[%0d] %b lo[%0d] %b", decision, cmp_seen,
                          capacitor, dut.hi[capacitor], capacitor, dut.lo[capacitor]));
          others = ~(7'd1 << capacitor);
          check((dut.hi & others) === (hi_before & others) && (dut.lo & others) === (lo_before & others),
                $sformatf("decision %0d moved other capacitors: hi %b to %b, lo %b to %b", decision,
                          hi_before, dut.hi, lo_before, dut.lo));
        end else begin
          converted_words.push_back(decisions);
          converted_inputs.push_back(sampled_v);
        end
      end
      if (tracking_state(expected_state))
        check(dut.hi === 7'd0 && dut.lo === 7'd0,
              $sformatf("hi %b lo %b in tracking state %0d", dut.hi, dut.lo, expected_state));
      check(eoc === (expected_state == 11), $sformatf("eoc %b in state %0d", eoc, expected_state));
    end

    check((dut.hi & dut.lo) === 7'd0, $sformatf("hi %b and lo %b both high", dut.hi, dut.lo));

    // serial word, MSB first on the edges after EOC
    if (dout_place < 8) begin
      dout_word[7 - dout_place] = dout;
      dout_place++;
      if (dout_place == 8) judge_word();
    end
    if (eoc === 1'b1) dout_place = 0;
  endtask

  // One clock period, with the clock held high after the checks when asked
  task automatic clock_cycle(real held_high_ns = 0.0);
    logic       reset_at_edge, cmp_seen;
    logic [6:0] hi_before, lo_before;
    reset_at_edge = rst_n;
    cmp_seen      = dut.cmp;
    hi_before     = dut.hi;
    lo_before     = dut.lo;
    clk = 1'b1;
    #(HALF_NS);
    check_edge(reset_at_edge, cmp_seen, hi_before, lo_before);
    if (held_high_ns > 0.0) hold_still("clock held high", held_high_ns);
    clk = 1'b0;
    #(HALF_NS);
  endtask

  always @(dut.logic_core.state or dut.trk or dut.trk_top or dut.hi or dut.lo or dut.eoc or dut.dout or dut.cmp)
    if (watching) changes++;

  // Reset
  task automatic assert_reset(string where);
    rst_n = 1'b0;
    expected_state = 0;
    sync_edges = 2;
    converted_words.delete();
    converted_inputs.delete();
    dout_place = 8;
    #0.001;
    check_reset_values({"reset asserted ", where});
    changes  = 0;
    watching = 1'b1;
  endtask

  // Conversions
  // Each starts in a tracking state and ends after the edge into state 11.
  task automatic set_input(real difference_v);
    if (!tracking_state(expected_state)) $fatal(1, "logic_tb: input changed in state %0d", expected_state);
    input_v = difference_v;
    vinp = VCM_V + difference_v / 2;
    vinn = VCM_V - difference_v / 2;
  endtask

  task automatic convert(real difference_v);
    set_input(difference_v);
    run_to_state(11);
  endtask

  function automatic int present_state();
    return expected_state;
  endfunction

  task automatic set_random_inputs();
    set_input(random_input());
  endtask

  task automatic convert_random();
    convert(random_input());
  endtask

  initial begin
    int edges [16];
    edges = '{1, 2, 4, 8, 16, 32, 64, 96, 127, 128, 129, 160, 192, 224, 254, 255};

    power_up();
    convert(0.5 * LSB_V);

    // sweep, one seeded point inside every code
    for (int code = 0; code < 256; code++)
      convert((code - 128 + 0.1 + 0.8 * uniform()) * LSB_V);

    // random inputs
    repeat (300) convert(random_input());

    // either side of code edges
    foreach (edges[i]) begin
      convert((edges[i] - 128 - 0.2) * LSB_V);
      convert((edges[i] - 128 - 0.02) * LSB_V);
      convert((edges[i] - 128 + 0.02) * LSB_V);
      convert((edges[i] - 128 + 0.2) * LSB_V);
    end

    // over range, each followed by a regular conversion
    convert(0.6);
    convert(0.1);
    convert(-0.6);
    convert(-0.1);
    convert(1.0);
    convert(0.3);
    convert(-1.0);
    convert(-0.3);

    // reset in mid-conversion, between edges
    reset_during(0, 1.3, 3, 6.0);
    reset_during(3, 2.9, 2, 2.5);
    reset_during(5, 6.1, 1, 6.0);
    reset_during(7, 0.4, 3, 2.5);
    reset_during(8, 7.9, 0, 3.1);
    reset_during(10, 5.3, 2, 6.0);
    reset_during(11, 2.2, 1, 2.5);

    // stopped clock
    stop_during(5, 1'b0, 5000.0);
    convert(random_input());
    stop_during(9, 1'b0, 3000.0);
    convert(random_input());
    stop_during(4, 1'b1, 5000.0);
    convert(random_input());
    stop_during(10, 1'b1, 3000.0);
    convert(random_input());

    // last word out
    repeat (8) clock_cycle();
    check(converted_words.size() == 0 && dout_place == 8,
          $sformatf("%0d conversions never came out on DOUT", converted_words.size()));
    check(words_judged >= MIN_WORDS, $sformatf("only %0d words judged", words_judged));

    finished = 1'b1;
    $finish;
  end

  final
    if (finished) begin
      $display("failures = %0d", failures);
      $display("checks = %0d", checks);
    end

endmodule
