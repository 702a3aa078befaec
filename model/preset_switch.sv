// ---------------------------------------------------------------------------
// preset_switch.sv : vctrl held at the bias reference
// ---------------------------------------------------------------------------

`timescale 1fs/1fs

module preset_switch #(
  parameter real VREF_V = 0.85,
  parameter real R_ON   = 3.5e3       // switch and the reference follower's output, typical
) (
  input  logic en,
  input  logic bias_ready,
  output real  conductance,
  output real  vref,
  output logic changed
);

  initial begin
    conductance = 0.0;
    vref = VREF_V;
    changed = 1'b0;
  end

  // vref drifts to vdd with the bias off, so a closed switch there is a sequencing fault.
  always @(en or bias_ready) begin
    if (en && !bias_ready) model_params::violation("preset switch closed while the bias is off");
    conductance = en ? 1.0 / R_ON : 0.0;
    changed = ~changed;
  end

endmodule
