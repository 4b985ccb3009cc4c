// Shared by logic_tb and logic_dual_tb: timing and scale, tallies, the logic's
// tracking states, the ideal code, the seeded inputs, the still-watch and the
// sequencing of conversions, resets and stopped clocks. The including module
// sets SEED before the include and raises `changes` from its own always block,
// since each bench watches its own outputs. It also defines present_state(),
// clock_cycle(), assert_reset(), set_random_inputs() and convert_random(),
// which the tasks at the end call.

  localparam real PERIOD_NS = 1e9 / 120e6;
  localparam real HALF_NS = PERIOD_NS / 2;
  localparam real VCM_V = 0.6;
  localparam real VFS_V = 0.9;
  localparam real LSB_V = VFS_V / 256;
  localparam int STATES = 12;
  localparam int MAX_LISTED = 20;
  localparam int MIN_WORDS = 600;

  // The clock and reset that each bench drives into its logic
  logic clk = 1'b0;
  logic rst_n;

  // Tallies
  int checks = 0;
  int failures = 0;
  int words_judged = 0;
  bit finished = 1'b0;

  task automatic fail(string what);
    failures++;
    if (failures <= MAX_LISTED)
      $display("FAIL at %0.3f ns: %s", $realtime, what);
    else if (failures == MAX_LISTED + 1)
      $display("FAIL further failures are not listed");
  endtask

  task automatic check(bit ok, string what);
    checks++;
    if (!ok) fail(what);
  endtask

  // States 11, 0, 1 and 2 track, 3 to 10 decide
  function automatic bit tracking_state(int state);
    return state == 11 || state <= 2;
  endfunction

  function automatic int ideal_code(real difference_v);
    real code;
    code = $floor(128.0 + 256.0 * difference_v / VFS_V);
    if (code < 0.0) return 0;
    if (code > 255.0) return 255;
    return int'(code);
  endfunction

  // Seeded inputs
  int seed = SEED;

  function automatic real uniform();
    return real'($random(seed) & 32'h7fffffff) / 2147483648.0;
  endfunction

  function automatic real random_input();
    return (uniform() - 0.5) * VFS_V;
  endfunction

  // Watch for any change while the clock is stopped or reset is held
  bit watching = 1'b0;
  int changes = 0;

  task automatic hold_still(string what, real hold_ns);
    changes  = 0;
    watching = 1'b1;
    #(hold_ns);
    watching = 1'b0;
    check(changes == 0, $sformatf("%0d changes while %s", changes, what));
  endtask

  task automatic release_reset();
    watching = 1'b0;
    check(changes == 0, $sformatf("%0d changes while reset was held", changes));
    rst_n = 1'b1;
  endtask

  // Power-up reset, held for three clocks and released in the low phase
  task automatic power_up();
    #1;
    assert_reset("at power-up");
    #(PERIOD_NS - 1);
    repeat (3) clock_cycle();
    fork
      begin
        #(HALF_NS + 1.7);
        release_reset();
      end
    join_none
    clock_cycle();
  endtask

  task automatic run_to_state(int state);
    int cycles;
    cycles = 0;
    while (present_state() != state || cycles == 0) begin
      clock_cycle();
      cycles++;
      if (cycles > 2 * STATES) $fatal(1, "%m: state %0d not reached", state);
    end
  endtask

  // Reset in mid-conversion
  // Assert and release times are counted from the rising edge into the state.
  task automatic reset_during(int state, real assert_ns, int held_cycles, real release_ns);
    set_random_inputs();
    if (state != 0) run_to_state(state - 1);
    fork
      begin
        #(assert_ns);
        assert_reset($sformatf("in state %0d", state));
      end
    join_none
    clock_cycle();
    repeat (held_cycles) clock_cycle();
    fork
      begin
        #(release_ns);
        release_reset();
      end
    join_none
    clock_cycle();
    repeat (3) convert_random();
  endtask

  // Stopped clock
  task automatic stop_during(int state, logic level, real stop_ns);
    set_random_inputs();
    if (level) begin
      run_to_state(state - 1);
      clock_cycle(stop_ns);
    end else begin
      run_to_state(state);
      hold_still("clock held low", stop_ns);
    end
    run_to_state(11);
  endtask
