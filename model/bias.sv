// ---------------------------------------------------------------------------
// bias.sv : bias block start-up delay
// ---------------------------------------------------------------------------

`timescale 1fs/1fs

module bias (
  input  logic en,
  output logic ready
);

  real start_s;
  int  generation;

  initial begin
    start_s = model_params::get("bias_start_s");
    if (start_s < 0.0) $fatal(1, "model: bias_start_s is negative");
    ready = 1'b0;
  end

  always @(en) begin
    generation++;
    if (!en) ready = 1'b0;
    else fork
      begin
        automatic int own = generation;
        #(start_s * 1e15);
        if (own == generation && en) ready = 1'b1;
      end
    join_none
  end

endmodule
