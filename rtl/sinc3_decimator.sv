// Sinc3 decimator by 32 for the modulator's 1-bit stream, 1.28 MHz in, 40 kS/s out.
module sinc3_decimator (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        bit_in,
  output logic [15:0] data_out,
  output logic        valid
);

  localparam int RATIO = 32;
  localparam int WIDTH = 17;  // 2-bit input plus 3 * log2(32)

  localparam logic signed [WIDTH-1:0] PLUS_ONE  = WIDTH'(1);
  localparam logic signed [WIDTH-1:0] MINUS_ONE = -WIDTH'(1);
  localparam logic signed [WIDTH-1:0] OUT_MAX   = WIDTH'(32767);

  logic signed [WIDTH-1:0] integ1, integ2, integ3;
  logic signed [WIDTH-1:0] next1, next2, next3;
  logic signed [WIDTH-1:0] delay1, delay2, delay3;
  logic signed [WIDTH-1:0] comb1, comb2, comb3;
  logic [4:0]              phase;
  logic                    last;

  // INTEGRATORS AT FS
  // The three adders chain within one cycle, so that each word ends on the last bit of its
  // 32-bit block. Wraparound is harmless because the combs take differences.
  assign next1 = integ1 + (bit_in ? PLUS_ONE : MINUS_ONE);
  assign next2 = integ2 + next1;
  assign next3 = integ3 + next2;

  // COMBS AT FS/32
  assign comb1 = next3 - delay1;
  assign comb2 = comb1 - delay2;
  assign comb3 = comb2 - delay3;

  assign last = (phase == 5'(RATIO - 1));

  // Asynchronous reset, so that the outputs are known as soon as rst_n falls, clock or no clock.
  // rst_n must be released synchronously to clk.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      integ1   <= '0;
      integ2   <= '0;
      integ3   <= '0;
      delay1   <= '0;
      delay2   <= '0;
      delay3   <= '0;
      phase    <= '0;
      data_out <= '0;
      valid    <= 1'b0;
    end else begin
      integ1 <= next1;
      integ2 <= next2;
      integ3 <= next3;
      phase  <= phase + 5'd1;
      valid  <= last;
      if (last) begin
        delay1 <= next3;
        delay2 <= comb1;
        delay3 <= comb2;
        // Only +32768 lies outside the output range
        data_out <= (comb3 > OUT_MAX) ? 16'h7fff : comb3[15:0];
      end
    end
  end

endmodule
