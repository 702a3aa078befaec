// ---------------------------------------------------------------------------
// mash111.sv : MASH 1-1-1 fractional ratio modulator
// ---------------------------------------------------------------------------

module mash111 (
  input  logic        clk,
  input  logic        rst_n,
  input  logic [4:0]  int_ratio,
  input  logic [15:0] frac,
  output logic [4:0]  ratio
);

  logic [15:0] acc1, acc2, acc3;
  logic        carry2_d;
  logic        carry3_d, carry3_dd;
  logic signed [3:0] offset;

  // accumulator chain
  logic [16:0] sum1, sum2, sum3;
  assign sum1 = {1'b0, acc1} + {1'b0, frac};
  assign sum2 = {1'b0, acc2} + sum1[15:0];
  assign sum3 = {1'b0, acc3} + sum2[15:0];

  // noise-shaping combiner, -3 to +4
  logic signed [3:0] shaped;
  assign shaped = $signed({3'b000, sum1[16]})
                + $signed({3'b000, sum2[16]}) - $signed({3'b000, carry2_d})
                + $signed({3'b000, sum3[16]}) - $signed({2'b00, carry3_d, 1'b0})
                + $signed({3'b000, carry3_dd});

  // The first accumulator restarts at one LSB, so that fractions such as 1/2 give a long sequence
  // and not a short cycle with a strong tone.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      acc1      <= 16'd1;
      acc2      <= 16'd0;
      acc3      <= 16'd0;
      carry2_d  <= 1'b0;
      carry3_d  <= 1'b0;
      carry3_dd <= 1'b0;
      offset    <= 4'sd0;
    end else begin
      acc1      <= sum1[15:0];
      acc2      <= sum2[15:0];
      acc3      <= sum3[15:0];
      carry2_d  <= sum2[16];
      carry3_d  <= sum3[16];
      carry3_dd <= carry3_d;
      offset    <= shaped;
    end
  end

  // The sum settles just after the fdiv edge, a whole period before the divider loads it.
  assign ratio = 5'(signed'({1'b0, int_ratio}) + offset);

endmodule
