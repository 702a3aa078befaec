// ---------------------------------------------------------------------------
// tb_mash111.sv : prints the modulator's ratio sequence and its shortened copy
// ---------------------------------------------------------------------------

`timescale 1ns/1ps

module tb_mash111;

  logic        clk = 1'b0;
  logic        rst_n = 1'b0;
  logic [4:0]  int_ratio;
  logic [15:0] frac;
  logic [4:0]  ratio, ratio_late;
  integer      cycles, value, index;

  mash111 dut (.clk(clk), .rst_n(rst_n), .int_ratio(int_ratio), .frac(frac), .ratio(ratio),
                .ratio_late(ratio_late));

  always #10 clk = ~clk;

  initial begin
    if (!$value$plusargs("int=%d", value)) $fatal(1, "no +int");
    int_ratio = value[4:0];
    if (!$value$plusargs("frac=%d", value)) $fatal(1, "no +frac");
    frac = value[15:0];
    if (!$value$plusargs("cycles=%d", cycles)) $fatal(1, "no +cycles");

    // reset value, then one ratio for each clock
    #15;
    $display("reset %0d %0d", ratio, ratio_late);
    rst_n = 1'b1;
    for (index = 0; index < cycles; index = index + 1) begin
      @(posedge clk);
      #1;
      $display("ratio %0d %0d", ratio, ratio_late);
    end
    $finish;
  end

endmodule
