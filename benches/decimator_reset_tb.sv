`timescale 1ns/1ps

module decimator_reset_tb;

  localparam real PERIOD_NS   = 781.25;
  localparam int  X_CYCLES     = 8;
  localparam int  RESET_CYCLES = 4;
  localparam int  RUN_CYCLES   = 320;

  logic clk = 1'b0;
  logic rst_n = 1'bx;
  logic bit_in = 1'bx;
  logic [15:0] data_out;
  logic valid;
  logic [15:0] lfsr = 16'hace1;

  logic checking = 1'b0;
  integer edges = 0;
  integer unknown_bits = 0;
  integer words = 0;

  always #(PERIOD_NS / 2) clk = ~clk;

  sinc3_decimator dut (
    .clk     (clk),
    .rst_n   (rst_n),
    .bit_in  (bit_in),
    .data_out(data_out),
    .valid   (valid)
  );

  // OUTPUT BITS THAT ARE X OR Z
  task automatic check_outputs();
    for (int i = 0; i < 16; i++)
      if (data_out[i] !== 1'b0 && data_out[i] !== 1'b1) unknown_bits = unknown_bits + 1;
    if (valid !== 1'b0 && valid !== 1'b1) unknown_bits = unknown_bits + 1;
  endtask

  // Just after every clock edge once reset is asserted
  always @(clk) begin
    if (checking) begin
      #1;
      edges = edges + 1;
      check_outputs();
      if (valid === 1'b1 && clk === 1'b1) words = words + 1;
    end
  end

  // X BEFORE RESET, THEN A PSEUDO-RANDOM STREAM
  initial begin
    repeat (X_CYCLES) @(negedge clk);
    rst_n = 1'b0;
    #1;
    check_outputs();
    checking = 1'b1;
    repeat (RESET_CYCLES) @(negedge clk);
    rst_n = 1'b1;
    repeat (RUN_CYCLES) begin
      bit_in = lfsr[0];
      lfsr = {lfsr[0] ^ lfsr[2] ^ lfsr[3] ^ lfsr[5], lfsr[15:1]};
      @(negedge clk);
    end
    #(PERIOD_NS / 4);
    $display("reset check: %0d edges, %0d words, %0d unknown bits", edges, words, unknown_bits);
    $finish;
  end

endmodule
