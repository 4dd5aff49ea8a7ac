`timescale 1ns/1ps

module decimator_tb;

  localparam real PERIOD_NS = 781.25;
  localparam real STEP_NS   = PERIOD_NS / 16;
  localparam real PI        = 3.141592653589793;
  localparam int  RESET_CYCLES = 16;

  // PLUSARGS
  // Vectors, since this Icarus mishandles a string variable that $value$plusargs has written
  logic [8*16-1:0]  stimulus;
  logic [8*512-1:0] out_path;
  integer bits;
  real    level;
  integer tone_bin;
  bit     tone;

  logic clk = 1'b0;
  logic rst_n = 1'b0;
  real  iin_a = 0.0;
  real  ifs_a;
  logic model_dout;
  logic retimed = 1'b0;
  logic forced;
  logic forced_level;
  logic bit_in;

  logic [15:0] data_out;
  logic        valid;

  always #(PERIOD_NS / 2) clk = ~clk;

  hip_mirror_model modulator (
    .clk  (clk),
    .iin_a(iin_a),
    .dout (model_dout),
    .ifs_a(ifs_a)
  );

  // The modulator's bit is taken on the falling edge, so that the decimator and the log see the
  // same bit on the rising edge whatever the model's own output timing.
  always @(negedge clk) retimed <= model_dout;

  assign bit_in = forced ? forced_level : retimed;

  sinc3_decimator dut (
    .clk     (clk),
    .rst_n   (rst_n),
    .bit_in  (bit_in),
    .data_out(data_out),
    .valid   (valid)
  );

  // INPUT CURRENT
  initial begin
    if (!$value$plusargs("stimulus=%s", stimulus)) $fatal(1, "no +stimulus");
    if (!$value$plusargs("bits=%d", bits) || bits <= 0) $fatal(1, "no +bits");
    if (!$value$plusargs("out=%s", out_path)) $fatal(1, "no +out");
    if (!$value$plusargs("level=%f", level)) level = 0.0;
    if (!$value$plusargs("bin=%d", tone_bin)) tone_bin = 0;

    case (stimulus)
      "tone": begin forced = 1'b0; tone = 1'b1; end
      "dc": begin forced = 1'b0; tone = 1'b0; end
      "ones": begin forced = 1'b1; forced_level = 1'b1; end
      "zeros": begin forced = 1'b1; forced_level = 1'b0; end
      default: $fatal(1, "unknown stimulus %0s", stimulus);
    endcase

    forever begin
      if (tone)
        iin_a = level * ifs_a * $sin(2.0 * PI * tone_bin * $realtime / (bits * PERIOD_NS));
      else
        iin_a = level * ifs_a;
      #(STEP_NS);
    end
  end

  // RESET, THEN ONE LINE A RISING EDGE: BIT TAKEN, VALID AND WORD AFTER THE EDGE
  integer out_file;
  integer edges = 0;

  initial begin
    out_file = $fopen(out_path, "w");
    if (out_file == 0) $fatal(1, "cannot open %0s", out_path);
    repeat (RESET_CYCLES) @(negedge clk);
    rst_n = 1'b1;
    while (edges < bits) begin
      @(posedge clk);
      $fwrite(out_file, "%0d", bit_in);
      #1;
      $fwrite(out_file, " %0d %0d\n", valid, $signed(data_out));
      edges = edges + 1;
    end
    $fclose(out_file);
    $finish;
  end

endmodule
