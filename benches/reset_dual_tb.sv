// Reset test of the dual SAR logic: RST_N released at many phases of the clock
`timescale 1ns / 1fs
module reset_dual_tb;

  localparam real PERIOD_NS = 1e9 / 120e6;
  localparam real HALF_NS = PERIOD_NS / 2;
  localparam int STATES = 12;
  localparam int OUTPUTS = 33;
  localparam int MAX_LISTED = 20;
  localparam int CYCLES_AFTER_RELEASE = 40;

  // Release times from the rising edge, in ns. The ones within 5 ps of the
  // edge stand for a release inside the synchroniser's setup window: the RTL
  // takes the edge or the next one, and either way both channels must follow.
  localparam int PHASES = 14;
  real release_ns [PHASES];
  initial release_ns = '{-4.0, -3.0, -2.0, -1.0, -0.25, -0.005, -0.001, 0.001, 0.005, 0.25, 1.0, 2.0, 3.0, 4.0};

  // Power-up with everything unknown. Declaration values raise no event in
  // Icarus, so the clock has no edge until the test starts it.
  logic       clk = 1'b0;
  logic       rst_n;
  logic       cmp_a, cmp_b;
  logic       trk, trk_top, eoc, dout_a, dout_b;
  logic [6:0] hi_a, lo_a, hi_b, lo_b;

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

  logic [OUTPUTS-1:0] outputs;
  assign outputs = {trk, trk_top, hi_a, lo_a, hi_b, lo_b, eoc, dout_a, dout_b};

  function automatic string output_name(int bit_index);
    if (bit_index == 32) return "trk";
    if (bit_index == 31) return "trk_top";
    if (bit_index >= 24) return $sformatf("hi_a[%0d]", bit_index - 24);
    if (bit_index >= 17) return $sformatf("lo_a[%0d]", bit_index - 17);
    if (bit_index >= 10) return $sformatf("hi_b[%0d]", bit_index - 10);
    if (bit_index >= 3) return $sformatf("lo_b[%0d]", bit_index - 3);
    if (bit_index == 2) return "eoc";
    if (bit_index == 1) return "dout_a";
    return "dout_b";
  endfunction

  // Tallies
  int reset_checks = 0;
  int failures = 0;
  int phases_done = 0;
  int listed = 0;
  bit finished = 1'b0;
  bit armed = 1'b0;
  bit [OUTPUTS-1:0] unknown = '0;

  task automatic note(string what);
    listed++;
    if (listed <= MAX_LISTED) $display("%s at %0.3f ns", what, $realtime);
    else if (listed == MAX_LISTED + 1) $display("further findings are not listed");
  endtask

  task automatic check(bit ok, string what);
    reset_checks++;
    if (!ok) begin
      failures++;
      note({"FAIL ", what});
    end
  endtask

  // Unknown outputs
  // Sampled at every check and watched between them, from the first assertion of reset on
  task automatic check_known(string when);
    for (int b = 0; b < OUTPUTS; b++) begin
      reset_checks++;
      if (outputs[b] !== 1'b0 && outputs[b] !== 1'b1 && !unknown[b]) begin
        unknown[b] = 1'b1;
        note($sformatf("UNKNOWN %s is %b (%s)", output_name(b), outputs[b], when));
      end
    end
  endtask

  always @(outputs)
    if (armed) check_known("between checks");

  // Reference of both channels
  // expected_state is the state after the last edge. The counter holds 0 for
  // the two edges of the synchroniser that follow the release.
  int         expected_state = 0;
  int         sync_edges = 2;
  logic [7:0] decisions_a, decisions_b;
  logic [7:0] words_a [$];
  logic [7:0] words_b [$];
  int         dout_place = 8;
  logic [7:0] dout_word_a, dout_word_b;
  int         words_judged = 0;

  function automatic bit tracking_state(int state);
    return state == 11 || state <= 2;
  endfunction

  task automatic check_cleared(string when);
    check(dut.state === 4'd0, $sformatf("%s: state %0d, not 0", when, dut.state));
    check(trk === 1'b1 && trk_top === 1'b1, $sformatf("%s: trk %b trk_top %b, not both high", when, trk, trk_top));
    check({hi_a, lo_a, hi_b, lo_b} === 28'd0,
          $sformatf("%s: hi_a %b lo_a %b hi_b %b lo_b %b, not clear", when, hi_a, lo_a, hi_b, lo_b));
    check({eoc, dout_a, dout_b} === 3'd0, $sformatf("%s: eoc %b dout_a %b dout_b %b, not low", when, eoc, dout_a, dout_b));
  endtask

  task automatic check_decision(string channel, int decision, logic cmp_seen, logic [6:0] hi, logic [6:0] lo,
                                logic [6:0] hi_before, logic [6:0] lo_before);
    int         capacitor;
    logic [6:0] others;
    capacitor = 6 - decision;
    others = ~(7'd1 << capacitor);
    check(hi[capacitor] === cmp_seen && lo[capacitor] === !cmp_seen,
          $sformatf("channel %s decision %0d: cmp %b gave hi[%0d] %b lo[%0d] %b", channel, decision, cmp_seen,
                    capacitor, hi[capacitor], capacitor, lo[capacitor]));
    check((hi & others) === (hi_before & others) && (lo & others) === (lo_before & others),
          $sformatf("channel %s decision %0d moved other capacitors", channel, decision));
  endtask

  task automatic check_edge(logic reset_at_edge, logic cmp_a_seen, logic cmp_b_seen,
                            logic [13:0] before_a, logic [13:0] before_b);
    int previous, decision;

    if (rst_n !== 1'b1 || reset_at_edge !== 1'b1 || sync_edges > 0) begin
      if (rst_n === 1'b1 && reset_at_edge === 1'b1) sync_edges--;
      else sync_edges = 2;
      expected_state = 0;
      check_cleared("in reset");
    end else begin
      previous = expected_state;
      expected_state = (previous + 1) % STATES;
      check(dut.state === 4'(expected_state), $sformatf("state %0d after state %0d", dut.state, previous));
      check(trk === tracking_state(expected_state) && trk_top === tracking_state(expected_state),
            $sformatf("trk %b trk_top %b in state %0d", trk, trk_top, expected_state));
      check(eoc === (expected_state == 11), $sformatf("eoc %b in state %0d", eoc, expected_state));

      // decisions 0 to 7 in states 3 to 10, both channels on the same edge
      if (previous >= 3 && previous <= 10) begin
        decision = previous - 3;
        decisions_a[7 - decision] = cmp_a_seen;
        decisions_b[7 - decision] = cmp_b_seen;
        if (decision < 7) begin
          check_decision("A", decision, cmp_a_seen, hi_a, lo_a, before_a[13:7], before_a[6:0]);
          check_decision("B", decision, cmp_b_seen, hi_b, lo_b, before_b[13:7], before_b[6:0]);
        end else begin
          words_a.push_back(decisions_a);
          words_b.push_back(decisions_b);
        end
      end
      if (tracking_state(expected_state))
        check({hi_a, lo_a, hi_b, lo_b} === 28'd0,
              $sformatf("DAC controls %b %b %b %b in tracking state %0d", hi_a, lo_a, hi_b, lo_b, expected_state));
    end
    check((hi_a | lo_a) === (hi_b | lo_b),
          $sformatf("channels out of step: A has set %b, B %b", hi_a | lo_a, hi_b | lo_b));

    // both words, MSB first on the edges after the one EOC
    if (dout_place < 8) begin
      dout_word_a[7 - dout_place] = dout_a;
      dout_word_b[7 - dout_place] = dout_b;
      dout_place++;
      if (dout_place == 8) begin
        words_judged++;
        if (words_a.size() == 0) begin
          check(1'b0, $sformatf("words %b and %b on DOUTA and DOUTB after no conversion", dout_word_a, dout_word_b));
        end else begin
          logic [7:0] word_a, word_b;
          word_a = words_a.pop_front();
          word_b = words_b.pop_front();
          check(dout_word_a === word_a, $sformatf("DOUTA word %b, decisions %b", dout_word_a, word_a));
          check(dout_word_b === word_b, $sformatf("DOUTB word %b, decisions %b", dout_word_b, word_b));
        end
      end
    end
    if (eoc === 1'b1) dout_place = 0;
  endtask

  // One clock period. The comparators change in the low phase, as they do a
  // t_d after the edge, each channel from its own draw.
  int seed = 11;

  task automatic clock_cycle();
    logic        reset_at_edge, cmp_a_seen, cmp_b_seen;
    logic [13:0] before_a, before_b;
    reset_at_edge = rst_n;
    cmp_a_seen    = cmp_a;
    cmp_b_seen    = cmp_b;
    before_a      = {hi_a, lo_a};
    before_b      = {hi_b, lo_b};
    clk = 1'b1;
    #(HALF_NS / 2);
    check_known("clock high");
    #(HALF_NS / 2);
    check_edge(reset_at_edge, cmp_a_seen, cmp_b_seen, before_a, before_b);
    clk = 1'b0;
    #(HALF_NS / 2);
    check_known("clock low");
    if (rst_n === 1'b1) begin
      cmp_a = $random(seed);
      cmp_b = $random(seed);
    end
    #(HALF_NS / 2);
  endtask

  task automatic assert_reset(string where);
    rst_n = 1'b0;
    words_a.delete();
    words_b.delete();
    dout_place = 8;
    #0.001;
    check_known({"rst_n just fallen ", where});
    check_cleared({"reset asserted ", where});
    armed = 1'b1;
  endtask

  // Reset asserted in a different state and phase every time, held for two
  // clocks and released release_ns[phase] from the edge after them
  task automatic release_at(int phase);
    real assert_ns;
    assert_ns = 0.3 + 0.57 * phase;
    repeat ((5 * phase) % STATES) clock_cycle();
    fork
      begin
        #(assert_ns);
        assert_reset($sformatf("before release phase %0d", phase));
      end
    join_none
    repeat (2) clock_cycle();
    fork
      begin
        #(PERIOD_NS + release_ns[phase]);
        rst_n = 1'b1;
      end
    join_none
    repeat (CYCLES_AFTER_RELEASE) clock_cycle();
    phases_done++;
  endtask

  initial begin
    // The registers must start unknown, or the test proves nothing.
    #5;
    if (outputs !== {OUTPUTS{1'bx}}) $fatal(1, "reset_dual_tb: starts with known outputs %b", outputs);

    // reset with the clock stopped and both comparators at x
    assert_reset("at power-up, clock stopped");
    #100;
    check_known("100 ns after rst_n fell");
    check_cleared("100 ns after rst_n fell");

    // clock running in reset, comparators still at x
    #10;
    repeat (4) clock_cycle();

    for (int phase = 0; phase < PHASES; phase++)
      release_at(phase);

    check(words_judged >= 2 * PHASES, $sformatf("only %0d word pairs judged", words_judged));
    finished = 1'b1;
    $finish;
  end

  final
    if (finished) begin
      $display("dual_reset_unknown_outputs = %0d", $countones(unknown));
      $display("dual_reset_failures = %0d", failures);
      $display("dual_reset_checks = %0d", reset_checks);
      $display("dual_reset_phases = %0d", phases_done);
    end

endmodule
