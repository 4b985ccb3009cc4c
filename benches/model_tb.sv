// Sine record of the real-number model, written as sampling instants and DOUT words
`timescale 1ns / 1fs
module model_tb;

  localparam real PERIOD_NS = 1e9 / 120e6;
  localparam real STEP_NS = 0.01;
  localparam int BITS = 8;

  real   fin_hz, amplitude_v, phase_rad, vcm_in_v, clock_start_ns, reset_ns;
  int    conversions;
  string record_path;

  logic clk = 1'b0;
  logic rst_n = 1'b0;
  real  vinp, vinn;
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

  // Stimulus settings
  initial begin
    if (!$value$plusargs("fin_hz=%f", fin_hz)) $fatal(1, "model_tb: +fin_hz is missing");
    if (!$value$plusargs("amplitude_v=%f", amplitude_v)) $fatal(1, "model_tb: +amplitude_v is missing");
    if (!$value$plusargs("phase_rad=%f", phase_rad)) $fatal(1, "model_tb: +phase_rad is missing");
    if (!$value$plusargs("vcm_in_v=%f", vcm_in_v)) $fatal(1, "model_tb: +vcm_in_v is missing");
    if (!$value$plusargs("clock_start_ns=%f", clock_start_ns)) $fatal(1, "model_tb: +clock_start_ns is missing");
    if (!$value$plusargs("reset_ns=%f", reset_ns)) $fatal(1, "model_tb: +reset_ns is missing");
    if (!$value$plusargs("conversions=%d", conversions)) $fatal(1, "model_tb: +conversions is missing");
    if (!$value$plusargs("record=%s", record_path)) $fatal(1, "model_tb: +record is missing");
  end

  // Input, both sides about the input common mode
  // Updated every 10 ps, which moves a 1.875 MHz full-scale sine by at most 50 uV.
  initial begin
    #0;
    forever begin
      vinp = vcm_in_v + amplitude_v * $sin(2.0 * 3.14159265358979 * fin_hz * $realtime * 1e-9 + phase_rad);
      vinn = 2.0 * vcm_in_v - vinp;
      #(STEP_NS);
    end
  end

  // Clock and reset
  initial begin
    #0;
    #(clock_start_ns);
    forever begin
      clk = 1'b1;
      #(PERIOD_NS / 2);
      clk = 1'b0;
      #(PERIOD_NS / 2);
    end
  end

  initial begin
    #0;
    #(reset_ns);
    rst_n = 1'b1;
  end

  // Record
  // The word of a conversion leaves DOUT MSB first on the rising edges after its
  // EOC, so each bit is read half a period after its edge.
  real instants [$];
  int  file;

  always @(sample_ns) instants.push_back(sample_ns);

  initial begin
    string bits;
    int    written;
    #0;
    file = $fopen(record_path, "w");
    if (file == 0) $fatal(1, "model_tb: can't write %s", record_path);
    $fwrite(file, "sample time_ns bits\n");
    written = 0;
    while (written < conversions) begin
      @(posedge eoc);
      bits = "";
      for (int place = 0; place < BITS; place++) begin
        @(posedge clk);
        #(PERIOD_NS / 2);
        bits = {bits, dout ? "1" : "0"};
      end
      if (instants.size() == 0) $fatal(1, "model_tb: a word with no sampling instant");
      $fwrite(file, "%0d %.4f %s\n", written, instants.pop_front(), bits);
      written++;
    end
    $fclose(file);
    $finish;
  end

endmodule
