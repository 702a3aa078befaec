// ---------------------------------------------------------------------------
// cal_path.sv : on-time averages, chop swap and comparator
// ---------------------------------------------------------------------------

`timescale 1fs/1fs

// Both averages are kept in seconds of on-time. avg_a and avg_b of the circuit are
// vdd (1 - t / Tref), so a longer on-time reads lower.
module cal_path #(
  parameter real DECIDE_S = 1e-9
) (
  input  logic cycle_done,
  input  real  up_on_s,
  input  real  dn_on_s,
  input  logic chop,
  input  logic zero,
  input  logic az,
  input  logic clk,
  input  real  path_offset_s,
  output logic out
);

  localparam real T_REF = 20e-9;

  real tau_s, offset_s, sigma_s, gain;
  real average_a, average_b;
  real stored;
  real last_s;
  longint seed;

  initial begin
    tau_s = model_params::get("cal_tau_s");
    offset_s = model_params::get("cal_offset_s");
    sigma_s = model_params::get("cal_sigma_s");
    if (tau_s <= 0.0 || sigma_s < 0.0) $fatal(1, "model: cal_tau_s or cal_sigma_s out of range");
    gain = 1.0 - $exp(-T_REF / tau_s);
    if (!$value$plusargs("cal_seed=%d", seed)) seed = 1;
    model_params::seed(seed);
    average_a = 0.0;
    average_b = 0.0;
    stored = 0.0;
    last_s = 0.0;
    out = 1'b0;
  end

  // ---- Difference at the comparator -----------------------------------------

  // Positive reads as a shorter on-time in path a. The front end's own error sits ahead of the
  // swap, so it acts as a true on-time difference in both chop states.
  function automatic real difference();
    real d = average_b - average_a;
    if (!zero) d += chop ? offset_s : -offset_s;
    return d;
  endfunction

  // ---- Averages -------------------------------------------------------------

  // Each pulse adds its own area and the averages decay between pulses, as on the RC. A weight
  // that grew with the time since the last pulse would bias the UP average, whose pulses end late.
  always @(cycle_done) begin
    real now, decay, into_a, into_b;
    now = model_params::now_s();
    decay = $exp(-(now - last_s) / tau_s);
    last_s = now;
    into_a = (zero || !chop) ? up_on_s : dn_on_s;
    into_b = (!zero && !chop) ? dn_on_s : up_on_s;
    average_a = average_a * decay + gain * (into_a + path_offset_s);
    average_b = average_b * decay + gain * into_b;
    if (az) stored = difference();
  end

  // ---- Comparator -----------------------------------------------------------

  always @(negedge az) stored = difference();

  always @(posedge clk) begin
    logic decision;
    decision = difference() - stored + sigma_s * model_params::gaussian() > 0.0;
    fork
      begin
        automatic logic held = decision;
        #(DECIDE_S * 1e15);
        out = held;
      end
    join_none
  end

endmodule
