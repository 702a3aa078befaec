// ---------------------------------------------------------------------------
// loop_filter.sv : third-order filter solved exactly between events
// ---------------------------------------------------------------------------

`timescale 1fs/1fs

// Nodes are C1's top (0), vcp (1) and vctrl (2). With a constant input between events the state
// moves along the modes of C^-1/2 G C^-1/2, so every update is exact, whatever its length.
module loop_filter #(
  parameter real REFRESH_S   = 1e-6,
  parameter real RAIL_MARGIN = 0.05     // standby leakage moves a node slightly past a rail
) (
  input  real  pump_current,
  input  real  pump_charge,
  input  logic pump_changed,
  input  real  preset_conductance,
  input  real  preset_vref,
  input  logic preset_changed,
  output real  vcp,
  output real  vctrl,
  // vctrl(t) = p0 + p1 (t - t0) + sum a[i] exp(-rate[i] (t - t0)), valid until the next event
  output real  t0,
  output real  p0,
  output real  p1,
  output real  a0, a1, a2,
  output real  rate0, rate1, rate2,
  output logic changed
);

  real cap[3], root_cap[3];
  real g1, g3, gs, vref_v;
  real vectors[3][3];                 // columns are the modes
  real rates[3];
  real modal[3];                      // state in modal coordinates
  real drive[3];                      // input in modal coordinates
  real held_current;
  real last_s;
  real vdd_v;

  // ---- Modes ----------------------------------------------------------------

  function automatic void decompose();
    real s[3][3], v[3][3], g[3][3];
    g = '{'{g1, -g1, 0.0}, '{-g1, g1 + g3, -g3}, '{0.0, -g3, g3 + gs}};
    for (int i = 0; i < 3; i++)
      for (int j = 0; j < 3; j++) begin
        s[i][j] = g[i][j] / (root_cap[i] * root_cap[j]);
        v[i][j] = (i == j) ? 1.0 : 0.0;
      end

    // cyclic Jacobi rotations
    for (int sweep = 0; sweep < 30; sweep++) begin
      real off = s[0][1] * s[0][1] + s[0][2] * s[0][2] + s[1][2] * s[1][2];
      real scale = s[0][0] * s[0][0] + s[1][1] * s[1][1] + s[2][2] * s[2][2];
      if (off <= 1e-32 * scale) break;
      for (int p = 0; p < 2; p++)
        for (int q = p + 1; q < 3; q++) begin
          real theta, t, c, sn, spp, sqq, spq;
          if (s[p][q] == 0.0) continue;
          theta = (s[q][q] - s[p][p]) / (2.0 * s[p][q]);
          t = ((theta >= 0.0) ? 1.0 : -1.0) / (model_params::magnitude(theta) + $sqrt(theta * theta + 1.0));
          c = 1.0 / $sqrt(t * t + 1.0);
          sn = t * c;
          for (int k = 0; k < 3; k++) begin
            real skp = s[k][p], skq = s[k][q];
            s[k][p] = c * skp - sn * skq;
            s[k][q] = sn * skp + c * skq;
          end
          for (int k = 0; k < 3; k++) begin
            real spk = s[p][k], sqk = s[q][k];
            s[p][k] = c * spk - sn * sqk;
            s[q][k] = sn * spk + c * sqk;
          end
          for (int k = 0; k < 3; k++) begin
            real vkp = v[k][p], vkq = v[k][q];
            v[k][p] = c * vkp - sn * vkq;
            v[k][q] = sn * vkp + c * vkq;
          end
        end
    end

    // A floating vcp leaves one mode with no decay, which must integrate exactly.
    begin
      real largest = 0.0;
      for (int i = 0; i < 3; i++) if (s[i][i] > largest) largest = s[i][i];
      for (int i = 0; i < 3; i++) begin
        rates[i] = s[i][i];
        if (rates[i] < 1e-9 * largest) rates[i] = 0.0;
      end
    end
    vectors = v;
  endfunction

  function automatic void to_modal(real x[3]);
    for (int i = 0; i < 3; i++) begin
      modal[i] = 0.0;
      for (int k = 0; k < 3; k++) modal[i] += vectors[k][i] * root_cap[k] * x[k];
    end
  endfunction

  function automatic real node(int k);
    real z = 0.0;
    for (int i = 0; i < 3; i++) z += vectors[k][i] * modal[i];
    return z / root_cap[k];
  endfunction

  function automatic void set_drive();
    real b[3];
    b = '{0.0, held_current, gs * vref_v};
    for (int i = 0; i < 3; i++) begin
      drive[i] = 0.0;
      for (int k = 0; k < 3; k++) drive[i] += vectors[k][i] * b[k] / root_cap[k];
    end
  endfunction

  // ---- State update ---------------------------------------------------------

  function automatic void advance(real to_s);
    real span = to_s - last_s;
    if (span < 0.0) $fatal(1, "model: filter asked to run backwards");
    for (int i = 0; i < 3; i++) begin
      real x = rates[i] * span;
      modal[i] = modal[i] * $exp(-x) + drive[i] * span * model_params::phi1(x);
    end
    last_s = to_s;
  endfunction

  function automatic void publish();
    real m[3], sum0, sum1;
    vcp = node(1);
    vctrl = node(2);
    sum0 = 0.0;
    sum1 = 0.0;
    for (int i = 0; i < 3; i++) begin
      m[i] = vectors[2][i] / root_cap[2];
      if (rates[i] == 0.0) begin
        sum0 += m[i] * modal[i];
        sum1 += m[i] * drive[i];
      end else sum0 += m[i] * drive[i] / rates[i];
    end
    t0 = last_s;
    p0 = sum0;
    p1 = sum1;
    a0 = (rates[0] == 0.0) ? 0.0 : m[0] * (modal[0] - drive[0] / rates[0]);
    a1 = (rates[1] == 0.0) ? 0.0 : m[1] * (modal[1] - drive[1] / rates[1]);
    a2 = (rates[2] == 0.0) ? 0.0 : m[2] * (modal[2] - drive[2] / rates[2]);
    rate0 = rates[0];
    rate1 = rates[1];
    rate2 = rates[2];
    if (vctrl < -RAIL_MARGIN || vctrl > vdd_v + RAIL_MARGIN)
      model_params::violation($sformatf("vctrl %g V outside the rails", vctrl));
    changed = ~changed;
  endfunction

  initial begin
    real start_v, x[3];
    cap[0] = model_params::get("filter_c1_f");
    cap[1] = model_params::get("filter_c2_f");
    cap[2] = model_params::get("filter_c3_f");
    g1 = 1.0 / model_params::get("filter_r1_ohm");
    g3 = 1.0 / model_params::get("filter_r3_ohm");
    vdd_v = model_params::get("vdd_v");
    for (int i = 0; i < 3; i++) begin
      if (cap[i] <= 0.0) $fatal(1, "model: filter capacitance %0d is not positive", i);
      root_cap[i] = $sqrt(cap[i]);
    end
    gs = 0.0;
    vref_v = 0.85;
    held_current = 0.0;
    last_s = 0.0;
    if (!$value$plusargs("vctrl0=%g", start_v)) start_v = 0.0;
    x = '{start_v, start_v, start_v};
    decompose();
    to_modal(x);
    set_drive();
    publish();
  end

  // ---- Events ---------------------------------------------------------------

  always @(pump_changed) begin
    advance(model_params::now_s());
    if (pump_charge != 0.0) begin
      real x[3];
      for (int k = 0; k < 3; k++) x[k] = node(k);
      x[1] += pump_charge / cap[1];
      to_modal(x);
    end
    held_current = pump_current;
    set_drive();
    publish();
  end

  always @(preset_changed) begin
    real x[3];
    advance(model_params::now_s());
    for (int k = 0; k < 3; k++) x[k] = node(k);
    gs = preset_conductance;
    vref_v = preset_vref;
    decompose();
    to_modal(x);
    set_drive();
    publish();
  end

  // Bounded step while nothing else moves, shorter while vctrl slews, so that the ring's
  // linearisation about each update stays within about a millivolt.
  initial forever begin
    real slope, step;
    slope = model_params::magnitude(p1 - rate0 * a0 - rate1 * a1 - rate2 * a2);
    step = (slope * REFRESH_S > 1e-3) ? 1e-3 / slope : REFRESH_S;
    if (step < 1e-9) step = 1e-9;
    #(step * 1e15);
    if (model_params::now_s() - last_s >= 0.5 * step) begin
      advance(model_params::now_s());
      publish();
    end
  end

endmodule
