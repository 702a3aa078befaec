// ---------------------------------------------------------------------------
// mash111.sv : MASH 1-1-1 fractional ratio modulator, pipelined
// ---------------------------------------------------------------------------

module mash111 (
  input  logic        clk,
  input  logic        rst_n,
  input  logic [4:0]  int_ratio,
  input  logic [15:0] frac,
  output logic [4:0]  ratio
);

  logic [15:0] acc1, acc2, acc3;
  logic        carry1_q, carry1_d;
  logic        carry2_q, carry2_d;
  logic        carry3_q, carry3_d;
  logic        run2;
  logic signed [3:0] offset;

  // One adder between registers. Stage 2 adds stage 1's registered sum a clock
  // later, and stage 3 adds stage 2's, so the sequence is that of the chained
  // accumulators two clocks later.
  logic [16:0] sum1, sum2, sum3;
  assign sum1 = {1'b0, acc1} + {1'b0, frac};
  assign sum2 = {1'b0, acc2} + {1'b0, acc1};
  assign sum3 = {1'b0, acc3} + {1'b0, acc2};

  // noise-shaping combiner, -3 to +4, on carries aligned to stage 3's
  logic signed [3:0] shaped;
  assign shaped = $signed({3'b000, carry1_d})
                + $signed({3'b000, carry2_q}) - $signed({3'b000, carry2_d})
                + $signed({3'b000, sum3[16]}) - $signed({2'b00, carry3_q, 1'b0})
                + $signed({3'b000, carry3_d});

  // The first accumulator restarts at one LSB, so that fractions such as 1/2 give a long sequence
  // and not a short cycle with a strong tone. Stage 2 waits one clock, so that the reset value of
  // stage 1 never enters it.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      acc1     <= 16'd1;
      acc2     <= 16'd0;
      acc3     <= 16'd0;
      run2     <= 1'b0;
      carry1_q <= 1'b0;
      carry1_d <= 1'b0;
      carry2_q <= 1'b0;
      carry2_d <= 1'b0;
      carry3_q <= 1'b0;
      carry3_d <= 1'b0;
      offset   <= 4'sd0;
    end else begin
      run2     <= 1'b1;
      acc1     <= sum1[15:0];
      carry1_q <= sum1[16];
      carry1_d <= carry1_q;
      if (run2) begin
        acc2     <= sum2[15:0];
        carry2_q <= sum2[16];
      end
      carry2_d <= carry2_q;
      acc3     <= sum3[15:0];
      carry3_q <= sum3[16];
      carry3_d <= carry3_q;
      offset   <= shaped;
    end
  end

  // The sum settles just after the fdiv edge, a whole period before the divider loads it.
  assign ratio = 5'(signed'({1'b0, int_ratio}) + offset);

endmodule
