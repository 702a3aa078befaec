// ---------------------------------------------------------------------------
// tb_logic_reset.sv : outputs of the control logic known after reset
// ---------------------------------------------------------------------------

`timescale 1ns/1ps

module tb_logic_reset;

  logic        ref_clk = 1'b0;
  logic        rst_n   = 1'b0;
  logic        fdiv    = 1'b0;
  logic [3:0]  reg_addr;
  logic [15:0] reg_rdata;
  logic        locked, bias_en, pump_en, vco_en, preset_en, pfd_rst, div_rst, out_en;
  logic [5:0]  band, trim;
  logic [4:0]  ratio;
  logic        cal_chop, cal_zero, cal_az, cal_clk;
  logic [44:0] outputs;
  integer      unknowns, address, checks;

  pll_logic dut (
    .ref_clk   (ref_clk),
    .rst_n     (rst_n),
    .standby   (1'b0),
    .reg_sel   (1'b1),
    .reg_write (1'b0),
    .reg_addr  (reg_addr),
    .reg_wdata (16'd0),
    .reg_rdata (reg_rdata),
    .locked    (locked),
    .fdiv      (fdiv),
    .up_mon    (1'b0),
    .dn_mon    (1'b0),
    .cal_out   (1'b0),
    .bias_en   (bias_en),
    .pump_en   (pump_en),
    .vco_en    (vco_en),
    .preset_en (preset_en),
    .pfd_rst   (pfd_rst),
    .div_rst   (div_rst),
    .out_en    (out_en),
    .band      (band),
    .trim      (trim),
    .ratio     (ratio),
    .cal_chop  (cal_chop),
    .cal_zero  (cal_zero),
    .cal_az    (cal_az),
    .cal_clk   (cal_clk)
  );

  assign outputs = {bias_en, pump_en, vco_en, preset_en, pfd_rst, div_rst, out_en, band, trim,
                    ratio, cal_chop, cal_zero, cal_az, cal_clk, locked, reg_rdata};

  always #10 ref_clk = ~ref_clk;

  // Reset is asserted with the clocks stopped and held over a few edges of
  // each. Every output and every register read must then be 0 or 1, in reset
  // and for 20 cycles after it.
  initial begin
    unknowns = 0;
    checks   = 0;
    reg_addr = 4'd0;
    #5;
    repeat (4) begin
      #1 fdiv = 1'b1;
      #1 fdiv = 1'b0;
    end
    for (address = 0; address < 16; address = address + 1) begin
      @(negedge ref_clk);
      reg_addr = 4'(address);
      #1;
      checks = checks + 1;
      if ($isunknown(outputs)) begin
        unknowns = unknowns + 1;
        $display("unknown at address %0d: %b", address, outputs);
      end
    end
    rst_n = 1'b1;
    repeat (20) begin
      @(negedge ref_clk);
      reg_addr = 4'(checks % 6);
      #1;
      checks = checks + 1;
      if ($isunknown(outputs)) begin
        unknowns = unknowns + 1;
        $display("unknown after reset: %b", outputs);
      end
    end
    $display("reset_checks = %0d", checks);
    $display("reset_unknowns = %0d", unknowns);
    $finish;
  end

endmodule
