// ---------------------------------------------------------------------------
// mash_cosim.sv : modulator wrapped with one vector each way
// ---------------------------------------------------------------------------

`timescale 1ps/1ps

// d_cosim maps its input and output vectors by position, so the wrapper packs the ports:
// in = {clk, rst_n, int_ratio[4:0], frac[15:0]}, out = ratio[4:0].
module mash_cosim (
  input  logic [22:0] in,
  output logic [4:0]  out
);

  mash111 modulator (
    .clk       (in[22]),
    .rst_n     (in[21]),
    .int_ratio (in[20:16]),
    .frac      (in[15:0]),
    .ratio     (out)
  );

endmodule
