// ---------------------------------------------------------------------------
// model_driver.sv : fixed controls and modulator for preset loop runs
// ---------------------------------------------------------------------------

`timescale 1fs/1fs

// Runs the loop from preset band, trim and vctrl without the sequencer, as the transistor
// loop bench does. The divider leaves reset on one reference edge and the PFD on the falling
// edge after it, so that the first comparison pairs the next reference edge with fdiv's
// second edge.
module model_driver (
  input  logic       ref_clk,
  input  logic       fdiv,
  output logic       bias_en,
  output logic       pump_en,
  output logic       vco_en,
  output logic       preset_en,
  output logic       pfd_rst,
  output logic       div_rst,
  output logic       out_en,
  output logic [5:0] band,
  output logic [5:0] trim,
  output logic [4:0] ratio,
  output logic       cal_chop,
  output logic       cal_zero,
  output logic       cal_az,
  output logic       cal_clk
);

  int          release_edge, edges, value;
  logic [4:0]  int_ratio;
  logic [15:0] frac;

  mash111 modulator (
    .clk       (fdiv),
    .rst_n     (!div_rst),
    .int_ratio (int_ratio),
    .frac      (frac),
    .ratio     (ratio)
  );

  initial begin
    {bias_en, pump_en, vco_en, out_en} = 4'b0000;
    {preset_en, cal_chop, cal_zero, cal_az, cal_clk} = 5'b00000;
    {pfd_rst, div_rst} = 2'b11;
    {band, trim, int_ratio, frac} = '0;
    edges = 0;
    release_edge = 0;
    if ($test$plusargs("mode=direct")) begin
      if (!$value$plusargs("band=%d", value)) $fatal(1, "model_driver: no +band");
      band = value[5:0];
      if (!$value$plusargs("trim=%d", value)) $fatal(1, "model_driver: no +trim");
      trim = value[5:0];
      if (!$value$plusargs("int=%d", value)) $fatal(1, "model_driver: no +int");
      int_ratio = value[4:0];
      if (!$value$plusargs("frac=%d", value)) value = 0;
      frac = value[15:0];
      if (!$value$plusargs("release_edge=%d", release_edge)) release_edge = 50;
      {bias_en, pump_en, vco_en, out_en} = 4'b1111;
    end
  end

  always @(posedge ref_clk) begin
    edges++;
    if (edges == release_edge) div_rst = 1'b0;
  end

  always @(negedge ref_clk) if (!div_rst) pfd_rst = 1'b0;

endmodule
