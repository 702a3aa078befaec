// ---------------------------------------------------------------------------
// pump.sv : charge pump currents, own charge and standby leakage
// ---------------------------------------------------------------------------

`timescale 1fs/1fs

module pump (
  input  logic       up,
  input  logic       dn,
  input  logic       en,
  input  logic       bias_ready,
  input  logic [5:0] trim,
  input  real        vcp,
  input  real        mismatch_add,
  output real        current,         // into vcp
  output real        charge,          // impulse into vcp at this event
  output logic       changed
);

  localparam int  CODES      = 64;
  localparam real TRIM_SPAN  = 0.12;   // the sink trim's span about the source, plus or minus
  localparam real SPAN_TOL   = 0.02;   // the pump's mismatch limit after trim, on top of the span
  localparam real COMPLIANCE = 0.35;   // vcp from this to vdd less this keeps the pump within 1 %

  real vcp_axis[];
  real iup_table[];
  real idn_table[CODES][];
  real own_charge_c, leak_a, vdd_v;
  real source_a, sink_a;
  logic both_before;

  initial begin
    int points = model_params::length("pump_vcp_v");
    vcp_axis = new[points];
    iup_table = new[points];
    for (int k = 0; k < points; k++) begin
      vcp_axis[k] = model_params::get($sformatf("pump_vcp_v[%0d]", k));
      iup_table[k] = model_params::get($sformatf("pump_iup_a[%0d]", k));
    end
    for (int code = 0; code < CODES; code++) begin
      idn_table[code] = new[points];
      for (int k = 0; k < points; k++)
        idn_table[code][k] = model_params::get($sformatf("pump_idn_a[%0d][%0d]", code, k));
    end
    model_params::check_ascending("pump_vcp_v", vcp_axis);
    own_charge_c = model_params::get("pump_charge_c");
    leak_a = model_params::get("pump_off_leak_a");
    vdd_v = model_params::get("vdd_v");
    current = 0.0;
    charge = 0.0;
    changed = 1'b0;
    both_before = 1'b0;
  end

  // ---- Currents at this event ----------------------------------------------

  always @(up or dn or en or bias_ready or trim) begin
    logic on;
    real  ratio, sink_table;

    on = en && bias_ready;
    source_a = model_params::interp_held(vcp_axis, iup_table, vcp);
    sink_table = model_params::interp_held(vcp_axis, idn_table[trim], vcp);
    sink_a = sink_table * (1.0 + mismatch_add);

    if (!en) current = leak_a;
    else if (!bias_ready) current = 0.0;
    else current = (up ? source_a : 0.0) - (dn ? sink_a : 0.0);

    // The net charge of a cycle is injected as the PFD resets both outputs.
    charge = (on && both_before && !up && !dn) ? own_charge_c : 0.0;
    both_before = up && dn;

    // invariants: the sink's table current at this code stays within the trim's span of
    // the source, and vcp within the pump's compliance, where the tables hold
    ratio = source_a > 0.0 ? sink_table / source_a : 0.0;
    if (on && source_a <= 0.0)
      model_params::violation($sformatf("pump source current %g A at vcp %g V", source_a, vcp));
    else if (on && (ratio < 1.0 - TRIM_SPAN - SPAN_TOL || ratio > 1.0 + TRIM_SPAN + SPAN_TOL))
      model_params::violation($sformatf("pump sink %g of the source at code %0d, outside the trim span of %g",
                                        ratio, trim, TRIM_SPAN));
    if (on && (vcp < COMPLIANCE || vcp > vdd_v - COMPLIANCE))
      model_params::violation($sformatf("vcp %g V outside the pump's compliance, %g to %g V", vcp,
                                        COMPLIANCE, vdd_v - COMPLIANCE));

    changed = ~changed;
  end

endmodule
