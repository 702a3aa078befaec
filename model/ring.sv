// ---------------------------------------------------------------------------
// ring.sv : oscillator phase integrated from the fitted table
// ---------------------------------------------------------------------------

`timescale 1fs/1fs

// The phase is integrated in segments that start at every filter update. Inside a segment the
// frequency is linear in vctrl about its value at the start, and vctrl's own exact modal
// solution is integrated, so that the phase needs no time step.
module ring (
  input  logic       en,
  input  logic       bias_ready,
  input  logic [5:0] band,
  input  real        temp_c,
  input  logic       ref_clk,
  input  logic       ripple_on,
  // filter solution
  input  real        t0,
  input  real        p0,
  input  real        p1,
  input  real        a0, a1, a2,
  input  real        rate0, rate1, rate2,
  input  logic       filter_changed,
  // divider
  input  logic       arm,
  input  real        count,
  input  logic       request,
  output int         hit,
  output real        period_s,
  // observation
  output real        f_hz,
  output real        phase_cycles,
  output real        phase_time_s,
  output logic       sampled
);

  localparam int BANDS = 64;

  // ---- Tables ---------------------------------------------------------------

  real temp_axis[];
  real vctrl_axis[];
  real freq[][BANDS][];
  real slope[][BANDS][];
  real start_s;
  real ripple[];                      // zero mean, one reference period
  real ripple_sum[];
  real ripple_period_s;
  real sample_s;

  // ---- Segment --------------------------------------------------------------

  real seg_s, seg_phase, seg_v, seg_f, seg_k;
  real snap_t0, snap_p0, snap_p1;
  real snap_a[3], snap_rate[3], snap_b[3];
  real ref_edge_s, seg_ref_s;
  logic seg_ripple;
  logic running;
  real target, phase_base;
  logic target_valid;
  int   start_generation, hit_generation;
  int   release_edges;                // ring edges from the divider's release to its first output

  initial begin
    int temps, points, samples;
    real mean;
    temps = model_params::length("ring_temp_c");
    points = model_params::length("ring_vctrl_v");
    temp_axis = new[temps];
    vctrl_axis = new[points];
    for (int t = 0; t < temps; t++) temp_axis[t] = model_params::get($sformatf("ring_temp_c[%0d]", t));
    for (int k = 0; k < points; k++) vctrl_axis[k] = model_params::get($sformatf("ring_vctrl_v[%0d]", k));
    model_params::check_ascending("ring_temp_c", temp_axis);
    model_params::check_ascending("ring_vctrl_v", vctrl_axis);
    freq = new[temps];
    slope = new[temps];
    for (int t = 0; t < temps; t++)
      for (int b = 0; b < BANDS; b++) begin
        freq[t][b] = new[points];
        for (int k = 0; k < points; k++) begin
          freq[t][b][k] = model_params::get($sformatf("ring_freq_hz[%0d][%0d][%0d]", t, b, k));
          if (freq[t][b][k] <= 0.0) $fatal(1, "model: ring_freq_hz[%0d][%0d][%0d] is not positive", t, b, k);
        end
        model_params::pchip_slopes(vctrl_axis, freq[t][b], slope[t][b]);
      end
    start_s = model_params::get("ring_start_s");
    release_edges = int'(model_params::get("divider_release_edges"));
    if (release_edges < 1) $fatal(1, "model: divider_release_edges is %0d, at least 1", release_edges);

    // vctrl ripple of a locked cycle, taken from the reference edge
    samples = model_params::length("spur_wave_v");
    ripple = new[samples + 1];
    ripple_sum = new[samples + 1];
    mean = 0.0;
    for (int i = 0; i < samples; i++) begin
      ripple[i] = model_params::get($sformatf("spur_wave_v[%0d]", i));
      mean += ripple[i] / samples;
    end
    for (int i = 0; i < samples; i++) ripple[i] -= mean;
    ripple[samples] = ripple[0];
    ripple_period_s = 20e-9;
    ripple_sum[0] = 0.0;
    for (int i = 1; i <= samples; i++)
      ripple_sum[i] = ripple_sum[i - 1] + 0.5 * (ripple[i] + ripple[i - 1]) * ripple_period_s / samples;

    running = 1'b0;
    target_valid = 1'b0;
    phase_base = 0.0;
    seg_s = 0.0;
    seg_phase = 0.0;
    seg_f = 0.0;
    seg_k = 0.0;
    seg_ripple = 1'b0;
    ref_edge_s = 0.0;
    seg_ref_s = 0.0;
    hit = 0;
    period_s = 0.0;
    f_hz = 0.0;
    sampled = 1'b0;
  end

  // ---- Frequency ------------------------------------------------------------

  function automatic void frequency(real v, output real f, output real k);
    int  n = temp_axis.size();
    int  low;
    real weight, f_low, k_low, f_high, k_high, temp;
    temp = temp_c;
    if (n == 1 || temp <= temp_axis[0]) begin
      low = 0;
      weight = 0.0;
    end else if (temp >= temp_axis[n - 1]) begin
      low = n - 2;
      weight = 1.0;
    end else begin
      low = model_params::segment(temp_axis, temp);
      weight = (temp - temp_axis[low]) / (temp_axis[low + 1] - temp_axis[low]);
    end
    model_params::pchip_eval(vctrl_axis, freq[low][band], slope[low][band], v, f_low, k_low);
    if (n == 1) begin
      f = f_low;
      k = k_low;
    end else begin
      model_params::pchip_eval(vctrl_axis, freq[low + 1][band], slope[low + 1][band], v, f_high, k_high);
      f = f_low + weight * (f_high - f_low);
      k = k_low + weight * (k_high - k_low);
    end
    if (f < 1e6) begin
      f = 1e6;
      k = 0.0;
    end
  endfunction

  // ---- Ripple ---------------------------------------------------------------

  function automatic real ripple_at(real t, output real integral);
    int  samples = ripple.size() - 1;
    real h = ripple_period_s / samples;
    real theta, d;
    int  j;
    theta = t - seg_ref_s;
    theta = theta - ripple_period_s * $floor(theta / ripple_period_s);
    j = int'($floor(theta / h));
    if (j >= samples) j = samples - 1;
    d = theta - j * h;
    integral = ripple_sum[j] + ripple[j] * d + 0.5 * (ripple[j + 1] - ripple[j]) * d * d / h;
    return ripple[j] + (ripple[j + 1] - ripple[j]) * d / h;
  endfunction

  // ---- Phase within the segment ---------------------------------------------

  // phase advance over span after the segment start, and the frequency at its end
  function automatic real advance(real span, output real f_end);
    real bracket, deviation, r_end, r_start, i_end, i_start;
    bracket = 0.5 * snap_p1 * span * span;
    deviation = snap_p1 * span;
    for (int i = 0; i < 3; i++) begin
      if (snap_b[i] == 0.0) continue;
      bracket -= snap_b[i] * snap_rate[i] * span * span * model_params::phi2(snap_rate[i] * span);
      deviation += snap_b[i] * ($exp(-snap_rate[i] * span) - 1.0);
    end
    f_end = seg_f + seg_k * deviation;
    if (seg_ripple) begin
      r_end = ripple_at(seg_s + span, i_end);
      r_start = ripple_at(seg_s, i_start);
      bracket += i_end - i_start;
      f_end += seg_k * r_end;
    end
    return seg_f * span + seg_k * bracket;
  endfunction

  function automatic real phase_now();
    real f_end;
    if (!running) return seg_phase;
    return seg_phase + advance(model_params::now_s() - seg_s, f_end);
  endfunction

  // ---- Segments and predictions -----------------------------------------------

  function automatic void resegment();
    real now = model_params::now_s();
    real tau;
    seg_phase = phase_now();
    seg_s = now;
    snap_t0 = t0;
    snap_p0 = p0;
    snap_p1 = p1;
    snap_a = '{a0, a1, a2};
    snap_rate = '{rate0, rate1, rate2};
    tau = now - snap_t0;
    seg_v = snap_p0 + snap_p1 * tau;
    for (int i = 0; i < 3; i++) begin
      snap_b[i] = snap_a[i] * $exp(-snap_rate[i] * tau);
      seg_v += snap_b[i];
    end
    seg_ripple = ripple_on;
    seg_ref_s = ref_edge_s;
    if (running) frequency(seg_v, seg_f, seg_k);
    else begin
      seg_f = 0.0;
      seg_k = 0.0;
    end
    f_hz = seg_f;
  endfunction

  task automatic fire();
    real f, k;
    target_valid = 1'b0;
    frequency(seg_v, f, k);
    period_s = 1.0 / f;
    hit++;
  endtask

  task automatic predict();
    real span, step, f_end, offset, miss;
    hit_generation++;
    if (!running || !target_valid) return;
    offset = seg_phase - target;
    if (offset >= 0.0) begin
      fire();
      return;
    end

    // Newton on the segment's phase
    span = -offset / seg_f;
    for (int i = 0; i < 40; i++) begin
      miss = offset + advance(span, f_end);
      step = miss / f_end;
      span -= step;
      if (span < 0.0) span = 0.0;
      if (model_params::magnitude(step) < 1e-18) break;
    end
    span -= model_params::now_s() - seg_s;
    if (span < 0.0) span = 0.0;

    fork
      begin
        automatic int own = hit_generation;
        #(span * 1e15);
        if (own == hit_generation) fire();
      end
    join_none
  endtask

  always @(filter_changed or band or ripple_on) begin
    resegment();
    predict();
  end

  always @(posedge ref_clk) ref_edge_s = model_params::now_s();

  // ---- Start and stop -------------------------------------------------------

  always @(en or bias_ready) begin
    start_generation++;
    if (en && bias_ready) begin
      if (!running) fork
        begin
          automatic int own = start_generation;
          #(start_s * 1e15);
          if (own == start_generation) begin
            // the first rising edge comes exactly at the start
            seg_phase = $ceil(seg_phase);
            running = 1'b1;
            resegment();
            predict();
          end
        end
      join_none
    end else if (running) begin
      resegment();
      running = 1'b0;
      resegment();
      hit_generation++;
    end
  end

  // ---- Divider requests -----------------------------------------------------

  // The divider's release is retimed by the ring: its first output follows the ring's
  // release_edges-th rising edge after the release (doc/blocks/divider.rst section 2).
  always @(arm) begin
    if (arm) begin
      resegment();
      target = $ceil(seg_phase) + real'(release_edges - 1);
      target_valid = 1'b1;
      predict();
    end else begin
      target_valid = 1'b0;
      hit_generation++;
    end
  end

  // The whole cycles are moved to phase_base at every request, so that the phase solved for
  // stays small and keeps its resolution over a long run.
  always @(request) if (arm) begin
    real whole;
    resegment();
    whole = $floor(seg_phase);
    seg_phase -= whole;
    target += count - whole;
    phase_base += whole;
    target_valid = 1'b1;
    predict();
  end

  // ---- Observation ------------------------------------------------------------

  initial begin
    if (!$value$plusargs("phase_sample_s=%g", sample_s)) sample_s = 0.0;
    if (sample_s > 0.0) forever begin
      #(sample_s * 1e15);
      phase_cycles = phase_base + phase_now();
      phase_time_s = model_params::now_s();
      sampled = ~sampled;
    end
  end

endmodule
