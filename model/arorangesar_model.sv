// Real-number model of arorangesar around the same SAR logic (rtl/sar_logic.sv).
// The bottom plates sample the input when tracking ends, at the measured aperture
// delay after the clock edge, and each top plate keeps kT/C noise. From then on the
// top-plate voltages follow from charge conservation on the extracted capacitances,
// and the comparator decides t_d after every clock edge with its offset and a seeded
// Gaussian noise. Every figure comes from a parameter file written by block runs.
`timescale 1ns / 1fs
module arorangesar_model (
  input  logic clk,
  input  logic rst_n,
  input  real  vinp,
  input  real  vinn,
  output logic dout,
  output logic eoc,
  output real  sample_ns
);

  localparam int LINES = 8;           // bits 6 to 0, then the terminating unit
  localparam real BOLTZMANN = 1.380649e-23;

  // SAR logic
  logic       cmp;
  logic       trk;
  logic       trk_top;
  logic [6:0] hi;
  logic [6:0] lo;

  sar_logic logic_core (
    .clk    (clk),
    .rst_n  (rst_n),
    .cmp    (cmp),
    .trk    (trk),
    .trk_top(trk_top),
    .hi     (hi),
    .lo     (lo),
    .eoc    (eoc),
    .dout   (dout)
  );

  // Parameters
  // Capacitances in fF: line k to each top plate, each top plate's total, and the
  // coupling between the plates. Voltages in V, times in ns.
  real cap_pp [LINES];                // P line k to TOPP
  real cap_pn [LINES];                // P line k to TOPN
  real cap_np [LINES];                // N line k to TOPP
  real cap_nn [LINES];                // N line k to TOPN
  real ctot_p, ctot_n, cap_x;
  real vrefp, vrefn, vcm;
  real residue_msb_v;                 // VREFP - VREFN at the decision after an MSB step, less its settled value
  real offset_v, aperture_ns, td_ns, temp_c;
  // ngspice's devices are silent in transient, so the comparator's noise is an
  // estimate from .noise over its integration window, drawn afresh at each decision.
  real noise_v;
  bit  noise_on;
  longint unsigned random_state;

  // Parameter file
  // Every name must be there exactly once, so a block run that printed nothing
  // stops the model instead of leaving a default in place.
  localparam int MAX_PARAMETERS = 64;
  string parameter_names [MAX_PARAMETERS];
  real   parameter_values [MAX_PARAMETERS];
  int    parameter_count = 0;

  function automatic int parameter_index(string name);
    for (int i = 0; i < parameter_count; i++)
      if (parameter_names[i] == name) return i;
    return -1;
  endfunction

  function automatic real parameter_value(string name);
    int i;
    i = parameter_index(name);
    if (i < 0) $fatal(1, "model: parameter %s is missing", name);
    return parameter_values[i];
  endfunction

  task automatic read_parameters(string path);
    int    file;
    string line, name;
    real   value;
    file = $fopen(path, "r");
    if (file == 0) $fatal(1, "model: can't open %s", path);
    while ($fgets(line, file)) begin
      if ($sscanf(line, "%s", name) != 1 || name.substr(0, 0) == "#") continue;
      if ($sscanf(line, "%s = %f", name, value) != 2) $fatal(1, "model: unreadable line in %s: %s", path, line);
      if (parameter_index(name) >= 0) $fatal(1, "model: %s given twice in %s", name, path);
      if (parameter_count == MAX_PARAMETERS) $fatal(1, "model: more than %0d parameters in %s", MAX_PARAMETERS, path);
      parameter_names[parameter_count]  = name;
      parameter_values[parameter_count] = value;
      parameter_count++;
    end
    $fclose(file);
  endtask

  initial begin
    string path;
    string line_name [LINES];
    longint unsigned seed;
    line_name = '{"6", "5", "4", "3", "2", "1", "0", "d"};
    if (!$value$plusargs("params=%s", path)) $fatal(1, "model: +params=FILE is missing");
    read_parameters(path);

    for (int k = 0; k < LINES; k++) begin
      cap_pp[k] = parameter_value({"cap_p", line_name[k], "_topp_ff"});
      cap_pn[k] = parameter_value({"cap_p", line_name[k], "_topn_ff"});
      cap_np[k] = parameter_value({"cap_n", line_name[k], "_topp_ff"});
      cap_nn[k] = parameter_value({"cap_n", line_name[k], "_topn_ff"});
    end
    ctot_p        = parameter_value("ctot_p_ff");
    ctot_n        = parameter_value("ctot_n_ff");
    cap_x         = parameter_value("cap_tops_ff");
    vrefp         = parameter_value("vrefp_v");
    vrefn         = parameter_value("vrefn_v");
    vcm           = parameter_value("vcm_v");
    residue_msb_v = parameter_value("residue_msb_mv") * 1e-3;
    offset_v      = parameter_value("offset_mv") * 1e-3;
    noise_v       = parameter_value("noise_uv_rms") * 1e-6;
    aperture_ns   = parameter_value("aperture_ns");
    td_ns         = parameter_value("td_ns");
    temp_c        = parameter_value("temp_c");

    if (!(aperture_ns > 0 && aperture_ns < td_ns && td_ns < 8.0))
      $fatal(1, "model: aperture %.3f ns and t_d %.3f ns must lie in order within the clock period", aperture_ns, td_ns);
    if (!$value$plusargs("noise=%d", noise_on)) $fatal(1, "model: +noise=0 or 1 is missing");
    if (!$value$plusargs("seed=%d", seed)) $fatal(1, "model: +seed=N is missing");
    random_state = 64'h9E3779B97F4A7C15 ^ seed;
  end

  // Seeded Gaussian source
  // xorshift64* and Box-Muller, so a seed gives the same record in every simulator
  function automatic real uniform();
    random_state ^= random_state >> 12;
    random_state ^= random_state << 25;
    random_state ^= random_state >> 27;
    return (real'((random_state * 64'h2545F4914F6CDD1D) >> 11) + 0.5) / 9007199254740992.0;
  endfunction

  function automatic real gaussian(real sigma);
    if (!noise_on) return 0.0;
    return sigma * $sqrt(-2.0 * $ln(uniform())) * $cos(2.0 * 3.14159265358979 * uniform());
  endfunction

  // Bottom-plate voltages
  // After sampling, bit j of the P side sits on VREFP when HI wins, on VREFN when LO
  // wins, and on VCM otherwise. The N side takes HI and LO swapped, and the
  // terminating unit stays on VCM.
  real reference_error;               // settling residue of VREFP - VREFN at this decision

  function automatic real line_voltage(bit p_side, int k);
    real up, down;
    up   = vrefp + reference_error / 2;
    down = vrefn - reference_error / 2;
    if (k == LINES - 1) return vcm;
    if (hi[6 - k] && !lo[6 - k]) return p_side ? up : down;
    if (lo[6 - k] && !hi[6 - k]) return p_side ? down : up;
    return vcm;
  endfunction

  // Held charge
  // The input as sampled on each line, and each top plate's noise at that instant
  real sampled_p, sampled_n;
  real ktc_p, ktc_n;
  real topp, topn;

  // Top plates by charge conservation
  // With the plates floating, the change of each top plate solves
  //   ctot_p dVp - cap_x dVn = sum_k (cap_pp[k] dVP_k + cap_np[k] dVN_k)
  //   ctot_n dVn - cap_x dVp = sum_k (cap_pn[k] dVP_k + cap_nn[k] dVN_k)
  // where dVP_k and dVN_k are the line voltages less their sampled values.
  task automatic solve_top_plates();
    real drive_p, drive_n, determinant, line_p, line_n;
    drive_p = 0.0;
    drive_n = 0.0;
    for (int k = 0; k < LINES; k++) begin
      line_p = line_voltage(1'b1, k) - sampled_p;
      line_n = line_voltage(1'b0, k) - sampled_n;
      drive_p += cap_pp[k] * line_p + cap_np[k] * line_n;
      drive_n += cap_pn[k] * line_p + cap_nn[k] * line_n;
    end
    determinant = ctot_p * ctot_n - cap_x * cap_x;
    topp = vcm + ktc_p + (ctot_n * drive_p + cap_x * drive_n) / determinant;
    topn = vcm + ktc_n + (ctot_p * drive_n + cap_x * drive_p) / determinant;
  endtask

  // Units switched at an edge
  // The residue after a step scales with the charge it draws, so with the units
  // of the bits that moved, against the 64 of the MSB.
  function automatic real moved_units(logic [6:0] hi_before, logic [6:0] lo_before);
    real units;
    units = 0.0;
    for (int j = 0; j < 7; j++)
      if (hi[j] != hi_before[j] || lo[j] != lo_before[j]) units += real'(1 << j);
    return units;
  endfunction

  // Sampling and decisions
  // Tracking ends at the edge where TRK falls. The comparator fires t_d after every
  // edge, and the logic takes its result at the next one.
  initial cmp = 1'b0;

  always @(posedge clk) begin : converter
    logic       tracking_before;
    logic [6:0] hi_before, lo_before;
    real        edge_ns, difference;
    tracking_before = trk;
    hi_before       = hi;
    lo_before       = lo;
    edge_ns         = $realtime;

    #(aperture_ns);
    if (tracking_before && !trk) begin
      sampled_p = vinp;
      sampled_n = vinn;
      sample_ns = edge_ns + aperture_ns;
      ktc_p     = gaussian($sqrt(BOLTZMANN * (temp_c + 273.15) / (ctot_p * 1e-15)));
      ktc_n     = gaussian($sqrt(BOLTZMANN * (temp_c + 273.15) / (ctot_n * 1e-15)));
    end

    #(td_ns - aperture_ns);
    if (!trk) begin
      reference_error = residue_msb_v * moved_units(hi_before, lo_before) / 64.0;
      solve_top_plates();
      difference = topn - topp;
      cmp = (difference - offset_v + gaussian(noise_v)) > 0.0;
    end
  end

endmodule
