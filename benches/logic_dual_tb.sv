// Self-checking bench of the dual SAR logic against two real-number models, noise off
`timescale 1ns / 1fs
module logic_dual_tb;

  localparam int SEED = 20260311;
`include "logic_tb_common.svh"

  real  vinp_a = VCM_V;
  real  vinn_a = VCM_V;
  real  vinp_b = VCM_V;
  real  vinn_b = VCM_V;

  // References
  // Each model holds its own sar_logic and comparator. The dual logic takes both
  // comparators, so as long as it stays in step its controls must equal the
  // models' own on every clock.
  logic dout_ref_a, eoc_ref_a, dout_ref_b, eoc_ref_b;
  real  sample_a_ns, sample_b_ns;

  arorangesar_model reference_a (
    .clk      (clk),
    .rst_n    (rst_n),
    .vinp     (vinp_a),
    .vinn     (vinn_a),
    .dout     (dout_ref_a),
    .eoc      (eoc_ref_a),
    .sample_ns(sample_a_ns)
  );

  arorangesar_model reference_b (
    .clk      (clk),
    .rst_n    (rst_n),
    .vinp     (vinp_b),
    .vinn     (vinn_b),
    .dout     (dout_ref_b),
    .eoc      (eoc_ref_b),
    .sample_ns(sample_b_ns)
  );

  // Dual logic
  logic       cmp_a, cmp_b;
  logic       trk, trk_top, eoc, dout_a, dout_b;
  logic [6:0] hi_a, lo_a, hi_b, lo_b;

  assign cmp_a = reference_a.cmp;
  assign cmp_b = reference_b.cmp;

  sar_logic_dual dut (
    .clk    (clk),
    .rst_n  (rst_n),
    .cmp_a  (cmp_a),
    .cmp_b  (cmp_b),
    .trk    (trk),
    .trk_top(trk_top),
    .hi_a   (hi_a),
    .lo_a   (lo_a),
    .hi_b   (hi_b),
    .lo_b   (lo_b),
    .eoc    (eoc),
    .dout_a (dout_a),
    .dout_b (dout_b)
  );

  int words_apart = 0;

  function automatic int present_state();
    return int'(reference_a.logic_core.state);
  endfunction

  // Dual logic against both references
  task automatic compare(string when);
    check(dut.state === reference_a.logic_core.state && reference_a.logic_core.state === reference_b.logic_core.state,
          $sformatf("%s: state %0d, references %0d and %0d", when, dut.state, reference_a.logic_core.state,
                    reference_b.logic_core.state));
    check(trk === reference_a.trk && trk_top === reference_a.trk_top && eoc === eoc_ref_a,
          $sformatf("%s: trk %b trk_top %b eoc %b, reference %b %b %b", when, trk, trk_top, eoc,
                    reference_a.trk, reference_a.trk_top, eoc_ref_a));
    check(reference_b.trk === reference_a.trk && eoc_ref_b === eoc_ref_a,
          $sformatf("%s: the references are out of step", when));
    check(hi_a === reference_a.hi && lo_a === reference_a.lo,
          $sformatf("%s: channel A hi %b lo %b, reference %b %b", when, hi_a, lo_a, reference_a.hi, reference_a.lo));
    check(hi_b === reference_b.hi && lo_b === reference_b.lo,
          $sformatf("%s: channel B hi %b lo %b, reference %b %b", when, hi_b, lo_b, reference_b.hi, reference_b.lo));
    check(dout_a === dout_ref_a && dout_b === dout_ref_b,
          $sformatf("%s: dout_a %b dout_b %b, references %b %b", when, dout_a, dout_b, dout_ref_a, dout_ref_b));
    check((hi_a & lo_a) === 7'd0 && (hi_b & lo_b) === 7'd0,
          $sformatf("%s: hi and lo both high (A %b %b, B %b %b)", when, hi_a, lo_a, hi_b, lo_b));
  endtask

  // Inputs and sampled values
  real input_a = 0.0;
  real input_b = 0.0;
  real sampled_a, sampled_b;
  real converted_a [$];
  real converted_b [$];

  // DOUT readers, armed by EOC
  int         dout_place = 8;
  logic [7:0] word_a, word_b;

  task automatic judge(string channel, logic [7:0] word, real difference_v);
    int ideal;
    ideal = ideal_code(difference_v);
    check(!$isunknown(word) && int'(word) - ideal <= 1 && ideal - int'(word) <= 1,
          $sformatf("DOUT%s word %0d, ideal code %0d (input %.6f V)", channel, word, ideal, difference_v));
    if (difference_v > VFS_V / 2 || difference_v < -VFS_V / 2)
      check(word === 8'(ideal),
            $sformatf("DOUT%s over-range input %.3f V gave %0d, not %0d", channel, difference_v, word, ideal));
  endtask

  task automatic judge_words();
    words_judged++;
    checks++;
    if (converted_a.size() == 0 || converted_b.size() == 0) begin
      fail($sformatf("words %b and %b on DOUTA and DOUTB after no conversion", word_a, word_b));
      return;
    end
    judge("A", word_a, converted_a.pop_front());
    judge("B", word_b, converted_b.pop_front());
    if (word_a !== word_b) words_apart++;
  endtask

  // Everything half a period after an edge
  task automatic check_edge();
    int state;
    state = present_state();
    compare($sformatf("state %0d", state));
    if (state == 3) begin
      sampled_a = input_a;
      sampled_b = input_b;
    end
    if (state == 11 && eoc_ref_a === 1'b1) begin
      converted_a.push_back(sampled_a);
      converted_b.push_back(sampled_b);
    end

    if (dout_place < 8) begin
      word_a[7 - dout_place] = dout_a;
      word_b[7 - dout_place] = dout_b;
      dout_place++;
      if (dout_place == 8) judge_words();
    end
    if (eoc === 1'b1) dout_place = 0;
  endtask

  always @(dut.state or trk or trk_top or hi_a or lo_a or hi_b or lo_b or eoc or dout_a or dout_b or cmp_a or cmp_b)
    if (watching) changes++;

  task automatic clock_cycle(real held_high_ns = 0.0);
    clk = 1'b1;
    #(HALF_NS);
    check_edge();
    if (held_high_ns > 0.0) hold_still("clock held high", held_high_ns);
    clk = 1'b0;
    #(HALF_NS);
  endtask

  // Reset
  task automatic assert_reset(string where);
    rst_n = 1'b0;
    converted_a.delete();
    converted_b.delete();
    dout_place = 8;
    #0.001;
    compare({"reset asserted ", where});
    check(trk === 1'b1 && trk_top === 1'b1 && {hi_a, lo_a, hi_b, lo_b} === 28'd0 && {eoc, dout_a, dout_b} === 3'd0,
          $sformatf("reset asserted %s: outputs %b %b %b %b %b %b %b %b %b", where, trk, trk_top, hi_a, lo_a,
                    hi_b, lo_b, eoc, dout_a, dout_b));
    changes  = 0;
    watching = 1'b1;
  endtask

  // Conversions
  // Each starts in a tracking state and ends after the edge into state 11.
  task automatic set_inputs(real difference_a_v, real difference_b_v);
    if (!tracking_state(present_state())) $fatal(1, "logic_dual_tb: inputs changed in state %0d", present_state());
    input_a = difference_a_v;
    input_b = difference_b_v;
    vinp_a = VCM_V + difference_a_v / 2;
    vinn_a = VCM_V - difference_a_v / 2;
    vinp_b = VCM_V + difference_b_v / 2;
    vinn_b = VCM_V - difference_b_v / 2;
  endtask

  task automatic convert(real difference_a_v, real difference_b_v);
    set_inputs(difference_a_v, difference_b_v);
    run_to_state(11);
  endtask

  task automatic set_random_inputs();
    set_inputs(random_input(), random_input());
  endtask

  task automatic convert_random();
    convert(random_input(), random_input());
  endtask

  initial begin
    real phase;

    power_up();
    convert(0.5 * LSB_V, -0.5 * LSB_V);

    // sweeps in opposite directions, one seeded point inside every code
    for (int code = 0; code < 256; code++)
      convert((code - 128 + 0.1 + 0.8 * uniform()) * LSB_V, (127 - code + 0.1 + 0.8 * uniform()) * LSB_V);

    // I and Q in quadrature at 95 % of full scale
    for (int sample = 0; sample < 200; sample++) begin
      phase = 2.0 * 3.14159265358979 * 0.0371 * sample;
      convert(0.95 * VFS_V / 2 * $sin(phase), 0.95 * VFS_V / 2 * $cos(phase));
    end

    // independent random inputs
    repeat (200) convert(random_input(), random_input());

    // over range on one channel, then on the other
    convert(0.6, 0.1);
    convert(-0.1, -0.6);
    convert(-1.0, 0.3);
    convert(-0.3, 1.0);

    // reset in mid-conversion, between edges
    reset_during(0, 1.3, 3, 6.0);
    reset_during(4, 2.9, 2, 2.5);
    reset_during(7, 0.4, 3, 2.5);
    reset_during(10, 5.3, 2, 6.0);
    reset_during(11, 2.2, 1, 2.5);

    // stopped clock
    stop_during(6, 1'b0, 4000.0);
    convert(random_input(), random_input());
    stop_during(9, 1'b1, 4000.0);
    convert(random_input(), random_input());

    // last words out
    repeat (8) clock_cycle();
    check(converted_a.size() == 0 && converted_b.size() == 0 && dout_place == 8,
          $sformatf("%0d conversions never came out on DOUTA and DOUTB", converted_a.size()));
    check(words_judged >= MIN_WORDS, $sformatf("only %0d word pairs judged", words_judged));
    check(words_apart >= words_judged / 2,
          $sformatf("only %0d of %0d word pairs differ, so a swapped channel could pass", words_apart, words_judged));

    finished = 1'b1;
    $finish;
  end

  final
    if (finished) begin
      $display("dual_failures = %0d", failures);
      $display("dual_checks = %0d", checks);
    end

endmodule
