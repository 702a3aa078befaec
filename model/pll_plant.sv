// ---------------------------------------------------------------------------
// pll_plant.sv : analog loop of the synthesizer in real numbers
// ---------------------------------------------------------------------------

`timescale 1fs/1fs

module pll_plant (
  input  logic       ref_clk,
  input  logic       bias_en,
  input  logic       pump_en,
  input  logic       vco_en,
  input  logic       preset_en,
  input  logic       pfd_rst,
  input  logic       div_rst,
  input  logic       out_en,
  input  logic [5:0] band,
  input  logic [5:0] trim,
  input  logic [4:0] ratio,
  input  logic       cal_chop,
  input  logic       cal_zero,
  input  logic       cal_az,
  input  logic       cal_clk,
  output logic       fdiv,
  output logic       up_mon,
  output logic       dn_mon,
  output logic       cal_out,
  // scenario and observation
  input  real        temp_c,
  input  real        path_offset_s,
  input  real        mismatch_add,
  output real        vctrl_v,
  output real        phase_error_s,
  output real        f_ring_hz
);

  logic bias_ready;
  logic up, dn, cycle_done;
  real  up_on_s, dn_on_s;
  real  pump_current, pump_charge;
  logic pump_changed;
  real  preset_conductance, preset_vref;
  logic preset_changed;
  real  vcp;
  real  t0, p0, p1, a0, a1, a2, rate0, rate1, rate2;
  logic filter_changed;
  logic arm, request;
  int   hit;
  real  count, period_s;
  int   period_count;
  real  phase_cycles, phase_time_s;
  logic sampled;

  assign up_mon = up;
  assign dn_mon = dn;

  // ---- Blocks ---------------------------------------------------------------

  bias bias_i (
    .en    (bias_en),
    .ready (bias_ready)
  );

  pfd pfd_i (
    .ref_clk       (ref_clk),
    .fb            (fdiv),
    .rst           (pfd_rst),
    .up            (up),
    .dn            (dn),
    .up_on_s       (up_on_s),
    .dn_on_s       (dn_on_s),
    .phase_error_s (phase_error_s),
    .cycle_done    (cycle_done)
  );

  pump pump_i (
    .up           (up),
    .dn           (dn),
    .en           (pump_en),
    .bias_ready   (bias_ready),
    .trim         (trim),
    .vcp          (vcp),
    .mismatch_add (mismatch_add),
    .current      (pump_current),
    .charge       (pump_charge),
    .changed      (pump_changed)
  );

  preset_switch preset_i (
    .en          (preset_en),
    .bias_ready  (bias_ready),
    .conductance (preset_conductance),
    .vref        (preset_vref),
    .changed     (preset_changed)
  );

  loop_filter filter_i (
    .pump_current       (pump_current),
    .pump_charge        (pump_charge),
    .pump_changed       (pump_changed),
    .preset_conductance (preset_conductance),
    .preset_vref        (preset_vref),
    .preset_changed     (preset_changed),
    .vcp                (vcp),
    .vctrl              (vctrl_v),
    .t0                 (t0),
    .p0                 (p0),
    .p1                 (p1),
    .a0                 (a0),
    .a1                 (a1),
    .a2                 (a2),
    .rate0              (rate0),
    .rate1              (rate1),
    .rate2              (rate2),
    .changed            (filter_changed)
  );

  ring ring_i (
    .en             (vco_en),
    .bias_ready     (bias_ready),
    .band           (band),
    .temp_c         (temp_c),
    .ref_clk        (ref_clk),
    .ripple_on      (pump_en && bias_ready && !pfd_rst),
    .t0             (t0),
    .p0             (p0),
    .p1             (p1),
    .a0             (a0),
    .a1             (a1),
    .a2             (a2),
    .rate0          (rate0),
    .rate1          (rate1),
    .rate2          (rate2),
    .filter_changed (filter_changed),
    .arm            (arm),
    .count          (count),
    .request        (request),
    .hit            (hit),
    .period_s       (period_s),
    .f_hz           (f_ring_hz),
    .phase_cycles   (phase_cycles),
    .phase_time_s   (phase_time_s),
    .sampled        (sampled)
  );

  divider divider_i (
    .rst          (div_rst),
    .ratio        (ratio),
    .hit          (hit),
    .period_s     (period_s),
    .arm          (arm),
    .count        (count),
    .request      (request),
    .fdiv         (fdiv),
    .period_count (period_count)
  );

  cal_path cal_i (
    .cycle_done    (cycle_done),
    .up_on_s       (up_on_s),
    .dn_on_s       (dn_on_s),
    .chop          (cal_chop),
    .zero          (cal_zero),
    .az            (cal_az),
    .clk           (cal_clk),
    .path_offset_s (path_offset_s),
    .out           (cal_out)
  );

endmodule
