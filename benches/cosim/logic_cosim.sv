// ---------------------------------------------------------------------------
// logic_cosim.sv : control logic wrapped with one vector each way
// ---------------------------------------------------------------------------

`timescale 1ps/1ps

// d_cosim maps its vectors by position, so the wrapper packs the ports:
// in  = {ref_clk, rst_n, standby, reg_sel, reg_write, reg_addr[3:0], reg_wdata[15:0],
//        fdiv, up_mon, dn_mon, cal_out}
// out = {bias_en, pump_en, vco_en, preset_en, pfd_rst, div_rst, out_en, band[5:0],
//        trim[5:0], ratio[4:0], cal_chop, cal_zero, cal_az, cal_clk, locked}
// The Icarus shim stalls with more than 32 outputs, so reg_rdata stays inside
// (doc/notes/logic_cosim_width.rst).
module logic_cosim #(
  parameter logic        START_CLOSED = 1'b0,
  parameter logic        START_SLEEP  = 1'b0,
  parameter logic [15:0] CTRL_RESET   = 16'h000c,
  parameter logic [15:0] INT_RESET    = 16'd14,
  parameter logic [15:0] FRAC_RESET   = 16'd26214,
  parameter logic [5:0]  BAND_RESET   = 6'd32,
  parameter logic [5:0]  TRIM_RESET   = 6'd32
) (
  input  logic [28:0] in,
  output logic [28:0] out
);

  pll_logic #(
    .START_CLOSED (START_CLOSED),
    .START_SLEEP  (START_SLEEP),
    .CTRL_RESET   (CTRL_RESET),
    .INT_RESET    (INT_RESET),
    .FRAC_RESET   (FRAC_RESET),
    .BAND_RESET   (BAND_RESET),
    .TRIM_RESET   (TRIM_RESET)
  ) control (
    .ref_clk   (in[28]),
    .rst_n     (in[27]),
    .standby   (in[26]),
    .reg_sel   (in[25]),
    .reg_write (in[24]),
    .reg_addr  (in[23:20]),
    .reg_wdata (in[19:4]),
    .fdiv      (in[3]),
    .up_mon    (in[2]),
    .dn_mon    (in[1]),
    .cal_out   (in[0]),
    .bias_en   (out[28]),
    .pump_en   (out[27]),
    .vco_en    (out[26]),
    .preset_en (out[25]),
    .pfd_rst   (out[24]),
    .div_rst   (out[23]),
    .out_en    (out[22]),
    .band      (out[21:16]),
    .trim      (out[15:10]),
    .ratio     (out[9:5]),
    .cal_chop  (out[4]),
    .cal_zero  (out[3]),
    .cal_az    (out[2]),
    .cal_clk   (out[1]),
    .locked    (out[0]),
    .reg_rdata ()
  );

endmodule
