// ---------------------------------------------------------------------------
// mash111.sv : MASH 1-1-1 fractional ratio modulator, pipelined
// ---------------------------------------------------------------------------

module mash111 #(
  parameter int LATE = 3
) (
  input  logic        clk,
  input  logic        rst_n,
  input  logic [4:0]  int_ratio,
  input  logic [15:0] frac,
  output logic [4:0]  ratio,
  output logic [4:0]  ratio_late
);

  localparam logic [4:0] LESS  = 5'(LATE);
  localparam logic [4:0] LEAST = 5'd8;

  // the ratio less LATE ring edges, never under the least ratio
  function automatic logic [4:0] shortened(input logic [4:0] value);
    return (value >= LEAST + LESS) ? value - LESS : LEAST;
  endfunction

  logic [15:0] acc1, acc2, acc3;
  logic        carry1_q, carry1_d;
  logic        carry2_q, carry2_d;
  logic        carry3_q, carry3_d;
  logic        run2, run2_late;
  logic [4:0]  ratio_q, late_q;

  // One adder between registers. Stage 2 adds stage 1's registered sum a clock
  // later, and stage 3 adds stage 2's, so the sequence is that of the chained
  // accumulators two clocks later.
  logic [16:0] sum1, sum2, sum3;
  assign sum1 = {1'b0, acc1} + {1'b0, frac};
  assign sum2 = {1'b0, acc2} + {1'b0, acc1};
  assign sum3 = {1'b0, acc3} + {1'b0, acc2};

  // noise-shaping combiner, -3 to +4, on carries aligned to stage 3's
  logic signed [3:0] shaped_early;
  logic [4:0]        ratio_low, ratio_high;
  assign shaped_early = $signed({3'b000, carry1_d})
                      + $signed({3'b000, carry2_q}) - $signed({3'b000, carry2_d})
                      - $signed({2'b00, carry3_q, 1'b0}) + $signed({3'b000, carry3_d});

  // Every term but stage 3's own carry comes from a register, so both ratios are
  // ready early and that carry, the end of the longest adder, only selects one.
  assign ratio_low  = 5'(signed'({1'b0, int_ratio}) + shaped_early);
  assign ratio_high = 5'(signed'({1'b0, int_ratio}) + shaped_early + 4'sd1);

  // The first accumulator restarts at one LSB, so that fractions such as 1/2 give a long sequence
  // and not a short cycle with a strong tone. Stage 2 waits one clock, so that the reset value of
  // stage 1 never enters it.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      acc1     <= 16'd1;
      acc2     <= 16'd0;
      acc3     <= 16'd0;
      run2     <= 1'b0;
      run2_late <= 1'b0;
      carry1_q <= 1'b0;
      carry1_d <= 1'b0;
      carry2_q <= 1'b0;
      carry2_d <= 1'b0;
      carry3_q <= 1'b0;
      carry3_d <= 1'b0;
      ratio_q  <= 5'd0;
      late_q   <= 5'd0;
    end else begin
      run2     <= 1'b1;
      run2_late <= run2;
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
      ratio_q  <= sum3[16] ? ratio_high : ratio_low;
      late_q   <= sum3[16] ? shortened(ratio_high) : shortened(ratio_low);
    end
  end

  // The ratio leaves a register, so it settles just after the fdiv edge. Until the first
  // edge after reset it is int_ratio itself, as a zero offset would give. ratio_q is zero
  // exactly while run2 is low, so an OR stands for the select and keeps run2's fanout out of
  // the path.
  assign ratio = ratio_q | (int_ratio & {5{!run2}});

  // The same ratio for a period that starts LATE ring edges late, registered beside it so
  // that the output path gains only the select. It is read only while the divider is held,
  // when no clock edge comes, and its own copy of run2, a clock later, keeps it apart from
  // the timed path of ratio. For that clock it is shortened(int_ratio), still in range.
  assign ratio_late = run2_late ? late_q : shortened(int_ratio);

endmodule
