// Stimulus for the real-number model: a DC level that may step once, plus a tone, one bit a period.
`timescale 1ns / 1ps

module model_tb;

  localparam real PERIOD_NS = 781.25;
  localparam real GRID_NS = 6.25;     // input updates on the model's clock-aligned grid

  // STIMULUS, FROM PLUSARGS
  reg [8*256-1:0] params_file;
  reg [8*256-1:0] bits_file;
  integer periods;
  real level_a = 0.0;       // DC input until step_period
  real step_a = 0.0;        // DC input from step_period
  integer step_period = 0;  // 0 is no step
  real tone_a = 0.0;        // tone amplitude
  real tone_hz = 0.0;

  logic clk = 1'b0;
  real iin_a = 0.0;
  logic dout;
  real ifs_a;
  integer fd, n;
  real t_s, dc;

  hip_mirror_model #(.PARAMS("model.params")) dut (
    .clk(clk), .iin_a(iin_a), .dout(dout), .ifs_a(ifs_a)
  );

  initial begin
    if (!$value$plusargs("bits=%s", bits_file)) $fatal(1, "model_tb: +bits= missing");
    if (!$value$plusargs("periods=%d", periods)) $fatal(1, "model_tb: +periods= missing");
    void'($value$plusargs("level=%f", level_a));
    void'($value$plusargs("step=%f", step_a));
    void'($value$plusargs("step_period=%d", step_period));
    void'($value$plusargs("tone=%f", tone_a));
    void'($value$plusargs("tone_hz=%f", tone_hz));
    fd = $fopen(bits_file, "w");
    if (fd == 0) $fatal(1, "model_tb: cannot write %s", bits_file);

    // The bit decided at rising edge n is written at the falling edge after it.
    for (n = 1; n <= periods; n++) begin
      #(PERIOD_NS / 2) clk = 1'b1;
      #(PERIOD_NS / 2) clk = 1'b0;
      $fwrite(fd, "%0d\n", dout);
    end
    $fclose(fd);
    $finish;
  end

  // INPUT CURRENT
  always begin
    t_s = $realtime * 1e-9;
    dc = (step_period > 0 && $realtime >= step_period * PERIOD_NS) ? step_a : level_a;
    iin_a = dc + tone_a * $sin(2.0 * 3.14159265358979 * tone_hz * t_s);
    #(GRID_NS);
  end

endmodule
