// ---------------------------------------------------------------------------
// logic_tb.sv : control logic closed around the loop model
// ---------------------------------------------------------------------------

`timescale 1fs/1fs

module logic_tb;

  import pll_regs_pkg::*;

  // ---------------------------------------------------------------------------
  // Scenario constants
  // ---------------------------------------------------------------------------

  localparam real REF_HZ        = 50e6;
  localparam real US            = 1e9;          // fs per us
  localparam real BALANCE_LIMIT = 0.02;         // on-time difference over mean on-time
  localparam real PATH_OFFSET_S = 30e-12;
  localparam real FAIL_MISMATCH = 0.30;
  localparam real STEP_FACTOR   = 0.95;         // reference period step for the loss of lock
  localparam real FIRST_LIMIT_S = 5e-9;         // modulator's excursion, well under the ring's start-up
  localparam real TIMEOUT_SWING = 0.10;         // reference period swing that the loop can't lock to

  // ---------------------------------------------------------------------------
  // Clock, logic and plant
  // ---------------------------------------------------------------------------

  logic        ref_clk = 1'b0;
  logic        rst_n   = 1'b0;
  logic        standby = 1'b0;
  logic        reg_sel = 1'b0;
  logic        reg_write = 1'b0;
  logic [3:0]  reg_addr = 4'd0;
  logic [15:0] reg_wdata = 16'd0;
  logic [15:0] reg_rdata;
  logic        locked;
  logic        fdiv, up_mon, dn_mon, cal_out;
  logic        bias_en, pump_en, vco_en, preset_en, pfd_rst, div_rst, out_en;
  logic [5:0]  band, trim;
  logic [4:0]  ratio;
  logic        cal_chop, cal_zero, cal_az, cal_clk;
  real         temp_c = 27.0;
  real         path_offset_s = 0.0;
  real         mismatch_add = 0.0;
  real         vctrl_v, phase_error_s, f_ring_hz;
  real         ref_half_fs = 1e15 / REF_HZ / 2.0;

  always #(ref_half_fs) ref_clk = ~ref_clk;

  pll_logic dut (
    .ref_clk   (ref_clk),
    .rst_n     (rst_n),
    .standby   (standby),
    .reg_sel   (reg_sel),
    .reg_write (reg_write),
    .reg_addr  (reg_addr),
    .reg_wdata (reg_wdata),
    .reg_rdata (reg_rdata),
    .locked    (locked),
    .fdiv      (fdiv),
    .up_mon    (up_mon),
    .dn_mon    (dn_mon),
    .cal_out   (cal_out),
    .bias_en   (bias_en),
    .pump_en   (pump_en),
    .vco_en    (vco_en),
    .preset_en (preset_en),
    .pfd_rst   (pfd_rst),
    .div_rst   (div_rst),
    .out_en    (out_en),
    .band      (band),
    .trim      (trim),
    .ratio     (ratio),
    .cal_chop  (cal_chop),
    .cal_zero  (cal_zero),
    .cal_az    (cal_az),
    .cal_clk   (cal_clk)
  );

  pll_plant plant (
    .ref_clk       (ref_clk),
    .bias_en       (bias_en),
    .pump_en       (pump_en),
    .vco_en        (vco_en),
    .preset_en     (preset_en),
    .pfd_rst       (pfd_rst),
    .div_rst       (div_rst),
    .out_en        (out_en),
    .band          (band),
    .trim          (trim),
    .ratio         (ratio),
    .cal_chop      (cal_chop),
    .cal_zero      (cal_zero),
    .cal_az        (cal_az),
    .cal_clk       (cal_clk),
    .fdiv          (fdiv),
    .up_mon        (up_mon),
    .dn_mon        (dn_mon),
    .cal_out       (cal_out),
    .temp_c        (temp_c),
    .path_offset_s (path_offset_s),
    .mismatch_add  (mismatch_add),
    .vctrl_v       (vctrl_v),
    .phase_error_s (phase_error_s),
    .f_ring_hz     (f_ring_hz)
  );

  function automatic real magnitude(input real value);
    return value < 0.0 ? -value : value;
  endfunction

  // ---------------------------------------------------------------------------
  // Monitors
  // ---------------------------------------------------------------------------

  // on-times of UP and DN
  real    up_rise_fs, dn_rise_fs;
  real    up_sum_s, dn_sum_s;
  int     pulse_count;
  logic   measuring = 1'b0;

  always @(posedge up_mon) up_rise_fs = $realtime;
  always @(posedge dn_mon) dn_rise_fs = $realtime;
  always @(negedge up_mon) if (measuring) up_sum_s += ($realtime - up_rise_fs) * 1e-15;
  always @(negedge dn_mon) if (measuring) begin
    dn_sum_s += ($realtime - dn_rise_fs) * 1e-15;
    pulse_count++;
  end

  // oscillator frequency of each band counted by the search, and the count
  real  band_hz [64];
  logic band_seen [64];
  int   band_count [64];

  always @(negedge dut.gate) begin
    band_hz[band]   = f_ring_hz;
    band_seen[band] = 1'b1;
  end

  always @(posedge ref_clk) if (dut.search.phase == 3'd5)
    band_count[band] = int'(dut.search.sample);

  // phase errors of the first cycles after the PFD is released
  real  first_phase_s [4];
  int   first_count = 4;

  // The model updates phase_error_s on the PFD's common reset, which ends UP.
  always @(negedge pfd_rst) first_count = 0;
  always @(negedge up_mon) if (first_count < 4) begin
    first_phase_s[first_count] = phase_error_s;
    first_count++;
  end

  // sequencer transitions that the mode-change cases look for
  logic sleep_in_seen = 1'b0;                   // SLEEP_IN entered
  logic pump_on_seen  = 1'b0;                   // pump_en high at a ref_clk edge
  logic vco_rise_seen = 1'b0;                   // vco_en rose
  int   timeouts      = 0;                      // LOCK_WAIT left for PRESET
  real  lock_wait_fs  = 0.0;                    // entry into LOCK_WAIT
  real  waited_fs     = 0.0;                    // time in LOCK_WAIT before the last timeout
  seq_state_t state_before;

  always @(posedge ref_clk) begin
    if (dut.state == S_SLEEP_IN) sleep_in_seen = 1'b1;
    if (pump_en) pump_on_seen = 1'b1;
  end
  always @(posedge vco_en) vco_rise_seen = 1'b1;
  always @(dut.state) begin
    if (dut.state == S_LOCK_WAIT) lock_wait_fs = $realtime;
    if (state_before == S_LOCK_WAIT && dut.state == S_PRESET) begin
      timeouts++;
      waited_fs = $realtime - lock_wait_fs;
    end
    state_before = dut.state;
  end

  // sequencer trace with +trace
  logic trace;
  initial trace = $test$plusargs("trace");

  always @(dut.state) if (trace)
    $display("  %0.3f us: state %0d, band %0d, trim %0d, vctrl %0.3f V", $realtime / US, dut.state, band,
             trim, vctrl_v);

  int traced_cycles = 0;
  always @(posedge ref_clk) if (trace && dut.state == S_LOCK_WAIT && traced_cycles < 60) begin
    traced_cycles++;
    $display("  %0.3f us: phase error %0.3f ns, vctrl %0.4f V, ring %0.2f MHz, pfd_rst %0d", $realtime / US,
             phase_error_s * 1e9, vctrl_v, f_ring_hz / 1e6, pfd_rst);
  end

  always @(posedge ref_clk) if (trace && dut.cal.active && dut.cal.compare == 2'd3)
    $display("  %0.3f us: comparison with chop %0d at trim %0d, %0d of %0d decisions high", $realtime / US,
             dut.cal.chop, trim, dut.cal.ones, dut.CAL_DECISIONS);

  always @(posedge ref_clk) if (trace && dut.search.phase == 3'd5)
    $display("  %0.3f us: band %0d counted %0d, ring %0.2f MHz", $realtime / US, band, dut.search.sample,
             f_ring_hz / 1e6);

  // ---------------------------------------------------------------------------
  // Checks
  // ---------------------------------------------------------------------------

  int    case_failures;
  string case_name;

  task automatic check(input logic condition, input string what);
    if (!condition) begin
      case_failures++;
      $display("FAIL %s: %s at %0.3f us", case_name, what, $realtime / US);
    end
  endtask

  // ---------------------------------------------------------------------------
  // Register access
  // ---------------------------------------------------------------------------

  task automatic write_reg(input logic [3:0] address, input logic [15:0] data);
    @(negedge ref_clk);
    reg_sel   = 1'b1;
    reg_write = 1'b1;
    reg_addr  = address;
    reg_wdata = data;
    @(negedge ref_clk);
    reg_sel   = 1'b0;
    reg_write = 1'b0;
  endtask

  task automatic read_reg(input logic [3:0] address, output logic [15:0] data);
    @(negedge ref_clk);
    reg_sel  = 1'b1;
    reg_addr = address;
    #1;
    data = reg_rdata;
    @(negedge ref_clk);
    reg_sel = 1'b0;
  endtask

  function automatic logic [15:0] ctrl_word(input logic frac_en, input logic cal_en, input logic commit);
    logic [15:0] word = 16'd0;
    word[CTRL_ENABLE] = 1'b1;
    word[CTRL_FRAC_EN] = frac_en;
    word[CTRL_CAL_EN] = cal_en;
    word[CTRL_COMMIT] = commit;
    return word;
  endfunction

  task automatic status(output logic [15:0] word);
    read_reg(ADDR_STATUS, word);
  endtask

  // ---------------------------------------------------------------------------
  // Waits
  // ---------------------------------------------------------------------------

  task automatic run_us(input real span_us);
    #(span_us * US);
  endtask

  // waits until STATUS has every bit of mask set, true if it came in time
  task automatic wait_status(input logic [15:0] mask, input real limit_us, output logic ok);
    real deadline = $realtime + limit_us * US;
    logic [15:0] word;
    ok = 1'b0;
    while ($realtime < deadline) begin
      status(word);
      if ((word & mask) == mask) begin
        ok = 1'b1;
        return;
      end
      #(0.5 * US);
    end
  endtask

  // ---------------------------------------------------------------------------
  // Measurements
  // ---------------------------------------------------------------------------

  task automatic balance(input real span_us, output real error);
    up_sum_s    = 0.0;
    dn_sum_s    = 0.0;
    pulse_count = 0;
    measuring   = 1'b1;
    run_us(span_us);
    measuring   = 1'b0;
    error = (up_sum_s - dn_sum_s) / (0.5 * (up_sum_s + dn_sum_s));
  endtask

  task automatic mean_frequency(input real span_us, output real hz);
    real sum = 0.0;
    int  samples = 0;
    repeat (int'(span_us * 10.0)) begin
      #(0.1 * US);
      sum += f_ring_hz;
      samples++;
    end
    hz = sum / samples;
  endtask

  // ---------------------------------------------------------------------------
  // Start and retune
  // ---------------------------------------------------------------------------

  function automatic real ratio_of(input int int_part, input int frac_part);
    return real'(int_part) + real'(frac_part) / 65536.0;
  endfunction

  task automatic reset_logic();
    rst_n = 1'b0;
    #(3 * 2 * ref_half_fs);
    rst_n = 1'b1;
    for (int b = 0; b < 64; b++) band_seen[b] = 1'b0;
    #(4 * 2 * ref_half_fs);
  endtask

  task automatic program_ratio(input int int_part, input int frac_part, input logic cal_en);
    write_reg(ADDR_INT, 16'(int_part));
    write_reg(ADDR_FRAC, 16'(frac_part));
    write_reg(ADDR_CTRL, ctrl_word(1'b1, cal_en, 1'b1));
  endtask

  // The search must keep the nearer of its final pair by its own counts, and by
  // the oscillator's frequency within the two counts that quantization allows,
  // and land within a band step of the target.
  task automatic check_band(input real target_hz);
    int   lower, chosen, other;
    real  chosen_error, other_error, slack;
    lower  = int'(dut.search.result);
    chosen = int'(band);
    other  = (chosen == lower) ? lower + 1 : lower;
    check(chosen == lower || chosen == lower + 1, $sformatf("band %0d is not of the final pair %0d, %0d",
          chosen, lower, lower + 1));
    check(band_seen[chosen], $sformatf("band %0d was not counted", chosen));
    if (other <= 63 && band_seen[other] && band_seen[chosen]) begin
      chosen_error = magnitude(band_hz[chosen] - target_hz);
      other_error  = magnitude(band_hz[other] - target_hz);
      slack = 2.0 * target_hz / 512.0;
      $display("  band %0d at %0.2f MHz, band %0d at %0.2f MHz, target %0.2f MHz", chosen,
               band_hz[chosen] / 1e6, other, band_hz[other] / 1e6, target_hz / 1e6);
      check(magnitude(real'(band_count[chosen] - 512)) <= magnitude(real'(band_count[other] - 512)),
            $sformatf("band %0d counted %0d, farther from 512 than %0d of band %0d", chosen,
                      band_count[chosen], band_count[other], other));
      check(chosen_error <= other_error + slack, $sformatf("band %0d is the farther of the pair", chosen));
      check(chosen_error < 0.03 * target_hz, "chosen band more than 3 % off the target");
    end
  endtask

  task automatic check_lock(input real target_hz, input string label);
    real hz;
    mean_frequency(2.0, hz);
    $display("  %s: %0.4f MHz against %0.4f MHz, vctrl %0.3f V, band %0d, trim %0d", label,
             hz / 1e6, target_hz / 1e6, vctrl_v, band, trim);
    check(locked, {label, ": not locked"});
    check(magnitude(hz / target_hz - 1.0) < 1e-3, {label, ": frequency off by more than 0.1 %"});
  endtask

  task automatic check_balance(input string label);
    real error;
    balance(20.0, error);
    $display("  %s: on-time balance %0.3f %% over %0d cycles, trim %0d", label, 100.0 * error,
             pulse_count, trim);
    check(magnitude(error) <= BALANCE_LIMIT, {label, ": on-time balance outside 2 %"});
  endtask

  // cold start from reset to a finished calibration
  task automatic cold_start(input int int_part, input int frac_part);
    logic ok;
    real  target_hz = REF_HZ * ratio_of(int_part, frac_part);
    reset_logic();
    program_ratio(int_part, frac_part, 1'b1);
    wait_status(16'(1 << STATUS_SEARCH_DONE), 200.0, ok);
    check(ok, "band search did not finish in 200 us");
    if (ok) check_band(target_hz);
    wait_status(16'(1 << STATUS_LOCKED), 60.0, ok);
    check(ok, "no lock within 60 us of the search");
    wait_status(16'(1 << STATUS_CAL_DONE), 400.0, ok);
    check(ok, "calibration did not finish in 400 us");
    $display("  trim %0d from the search with chop low, %0d kept", dut.cal.code0, trim);
    check_lock(target_hz, "after calibration");
  endtask

  // ---------------------------------------------------------------------------
  // Cases
  // ---------------------------------------------------------------------------

  task automatic case_cold(input int int_part, input int frac_part);
    logic [15:0] word;
    cold_start(int_part, frac_part);
    status(word);
    check(!word[STATUS_CAL_FAIL], "cal_fail set");
    check(!word[STATUS_LOST_LOCK], "lost_lock set");
    check_balance("calibrated");
  endtask

  int int_steps[2]  = '{16, 12};
  int frac_steps[2] = '{0, 52429};

  task automatic case_retune();
    logic        ok;
    logic [15:0] word;
    logic [5:0]  band_before;
    cold_start(12, 52429);
    foreach (int_steps[i]) begin
      band_before = band;
      for (int b = 0; b < 64; b++) band_seen[b] = 1'b0;
      program_ratio(int_steps[i], frac_steps[i], 1'b1);
      run_us(0.1);
      status(word);
      check(!word[STATUS_LOCKED], "locked still set after the commit");
      check(!word[STATUS_SEARCH_DONE], "search_done still set after the commit");
      wait_status(16'(1 << STATUS_SEARCH_DONE), 200.0, ok);
      check(ok, "band search after the commit did not finish");
      if (ok) check_band(REF_HZ * ratio_of(int_steps[i], frac_steps[i]));
      check(band != band_before, "band unchanged by a 25 % retune");
      wait_status(16'(1 << STATUS_LOCKED), 60.0, ok);
      check(ok, "no lock after the retune");
      run_us(100.0);
      check_lock(REF_HZ * ratio_of(int_steps[i], frac_steps[i]), $sformatf("retuned to %0d", i));
    end
  endtask

  task automatic case_path_offset();
    path_offset_s = PATH_OFFSET_S;
    case_cold(14, 26214);
    path_offset_s = 0.0;
  endtask

  task automatic case_ramp(input real from_c, input real to_c, input real rate_c_per_ms);
    logic [15:0] word;
    logic [5:0]  trim_start;
    real         span_ms = magnitude(to_c - from_c) / rate_c_per_ms;
    int          steps = int'(span_ms * 1000.0);
    path_offset_s = PATH_OFFSET_S;
    temp_c = from_c;
    case_cold(14, 26214);
    trim_start = trim;
    for (int i = 1; i <= steps; i++) begin
      run_us(1.0);
      temp_c = from_c + (to_c - from_c) * real'(i) / real'(steps);
    end
    $display("  ramp %0.0f to %0.0f C in %0.2f ms, trim %0d to %0d, vctrl %0.3f V", from_c, to_c,
             span_ms, trim_start, trim, vctrl_v);
    status(word);
    check(word[STATUS_LOCKED], "not locked at the end of the ramp");
    check(!word[STATUS_LOST_LOCK], "lock lost during the ramp");
    check(!word[STATUS_CAL_FAIL], "cal_fail set during the ramp");
    check_balance("end of ramp");
    path_offset_s = 0.0;
    temp_c = 27.0;
  endtask

  task automatic case_cal_fail();
    logic        ok;
    logic [15:0] word;
    mismatch_add = FAIL_MISMATCH;
    reset_logic();
    program_ratio(14, 26214, 1'b1);
    wait_status(16'(1 << STATUS_CAL_FAIL), 600.0, ok);
    check(ok, "cal_fail not set");
    run_us(50.0);
    status(word);
    $display("  trim %0d, status %h", trim, word);
    check(trim == 6'd0 || trim == 6'd63, "trim not held at an end code");
    check(word[STATUS_LOCKED], "lock not kept after cal_fail");
    check(!word[STATUS_LOST_LOCK], "lost_lock set");
    check(!word[STATUS_CAL_DONE], "cal_done set with cal_fail");
    mismatch_add = 0.0;
  endtask

  task automatic case_standby();
    logic        ok;
    logic [15:0] word;
    logic [5:0]  band_before, trim_before;
    logic [15:0] acc1, acc2, acc3;
    real         release_fs, ring_fs, bias_fs, relock_us;
    cold_start(14, 26214);
    run_us(50.0);
    band_before = band;
    trim_before = trim;

    standby = 1'b1;
    wait (div_rst && !vco_en);
    run_us(1.0);
    acc1 = dut.modulator.acc1;
    acc2 = dut.modulator.acc2;
    acc3 = dut.modulator.acc3;
    check(!bias_en && !pump_en && !preset_en && pfd_rst, "standby leaves a block on");
    run_us(100.0);
    standby = 1'b0;

    wait (bias_en);
    bias_fs = $realtime;
    wait (vco_en);
    ring_fs = $realtime;
    check(dut.modulator.acc1 == acc1 && dut.modulator.acc2 == acc2 && dut.modulator.acc3 == acc3,
          "modulator state changed in standby");
    wait (!div_rst);
    release_fs = $realtime;
    $display("  bias %0.3f us before the ring, ring %0.1f ns before the release", (ring_fs - bias_fs) / US,
             (release_fs - ring_fs) * 1e-6);
    check(ring_fs - bias_fs >= 1.0 * US - 1e6, "bias given less than 1 us");
    check(release_fs - ring_fs >= 40e6, "ring enabled less than 40 ns before the release");
    check(band == band_before && trim == trim_before, "band or trim changed in standby");
    wait_status(16'(1 << STATUS_LOCKED), 20.0, ok);
    relock_us = ($realtime - release_fs) / US;
    $display("  locked %0.2f us after the release, first phase errors %0.3f, %0.3f, %0.3f ns", relock_us,
             first_phase_s[0] * 1e9, first_phase_s[1] * 1e9, first_phase_s[2] * 1e9);
    check(ok, "no relock within 20 us");
    check(magnitude(first_phase_s[0]) < FIRST_LIMIT_S, "first phase error after the release above 5 ns");
    run_us(20.0);
    status(word);
    check(!word[STATUS_LOST_LOCK], "lost_lock set by the standby exit");
    check(word[STATUS_CAL_DONE] && !word[STATUS_CAL_FAIL], "calibration state lost");
    check_lock(REF_HZ * ratio_of(14, 26214), "after standby");
  endtask

  task automatic case_loss();
    logic        ok;
    logic [15:0] word;
    cold_start(14, 26214);
    timeouts = 0;
    ref_half_fs = ref_half_fs * STEP_FACTOR;
    wait_status(16'(1 << STATUS_LOST_LOCK), 20.0, ok);
    check(ok, "lost_lock not set by a 5 % reference step");
    status(word);
    check(!word[STATUS_LOCKED], "locked still set after the loss");
    wait_status(16'(1 << STATUS_LOCKED), 100.0, ok);
    check(ok, "no relock after the reference step");
    status(word);
    check(word[STATUS_LOST_LOCK], "lost_lock not sticky");
    write_reg(ADDR_STATUS, 16'(1 << STATUS_LOST_LOCK));
    status(word);
    check(!word[STATUS_LOST_LOCK], "lost_lock not cleared by writing one");
    check_lock(REF_HZ / STEP_FACTOR * ratio_of(14, 26214), "after the step");
    check(timeouts == 0, "a 5 % reference step ran the band search again");
    ref_half_fs = 1e15 / REF_HZ / 2.0;
    wait_status(16'(1 << STATUS_LOCKED), 100.0, ok);
    run_us(20.0);
    check_lock(REF_HZ * ratio_of(14, 26214), "after the step back");
  endtask

  task automatic case_bad_writes();
    logic [15:0] word;
    logic [5:0]  band_before;
    int          refused_int[4]  = '{17, 16, 12, 12};
    int          refused_frac[4] = '{0, 1, 52428, 65535};
    logic        refused_en[4]   = '{1'b1, 1'b1, 1'b1, 1'b0};
    cold_start(14, 26214);
    band_before = band;
    foreach (refused_int[i]) begin
      write_reg(ADDR_INT, 16'(refused_int[i]));
      write_reg(ADDR_FRAC, 16'(refused_frac[i]));
      write_reg(ADDR_CTRL, ctrl_word(refused_en[i], 1'b1, 1'b1));
      run_us(2.0);
      status(word);
      check(word[STATUS_BAD_RATIO], $sformatf("ratio %0d + %0d/65536 (frac_en %0d) not flagged",
            refused_int[i], refused_frac[i], refused_en[i]));
      check(word[STATUS_LOCKED] && word[STATUS_SEARCH_DONE], "a refused commit restarted the search");
      check(dut.regs.int_ratio == 5'd14 && dut.regs.frac == 16'd26214, "a refused ratio was applied");
      check(band == band_before, "band changed by a refused commit");
    end
    write_reg(ADDR_INT, 16'd14);
    write_reg(ADDR_FRAC, 16'd26214);
    write_reg(ADDR_CTRL, ctrl_word(1'b1, 1'b1, 1'b0));
    check_lock(REF_HZ * ratio_of(14, 26214), "after refused writes");
  endtask

  // Standby asked while the loop is open goes straight to SLEEP, with no cycle of
  // SLEEP_IN that would start the ring and the pump, and the exit runs the preset and
  // the band search again, because no band was found.
  seq_state_t open_states[3] = '{S_BIAS, S_PRESET, S_SEARCH};

  task automatic case_standby_open();
    logic ok;
    logic vco_before;
    foreach (open_states[i]) begin
      reset_logic();
      program_ratio(14, 26214, 1'b0);
      wait (dut.state == open_states[i]);
      run_us(0.5);
      check(dut.state == open_states[i], $sformatf("state %0d left before the standby request", open_states[i]));
      vco_before    = vco_en;
      sleep_in_seen = 1'b0;
      pump_on_seen  = 1'b0;
      vco_rise_seen = 1'b0;
      standby = 1'b1;
      run_us(1.0);
      $display("  standby from state %0d: state %0d, SLEEP_IN %0d, pump on %0d, ring started %0d", open_states[i],
               dut.state, sleep_in_seen, pump_on_seen, vco_rise_seen);
      check(dut.state == S_SLEEP, $sformatf("standby from state %0d did not reach SLEEP", open_states[i]));
      check(!sleep_in_seen, $sformatf("standby from state %0d passed SLEEP_IN", open_states[i]));
      check(!pump_on_seen, $sformatf("pump enabled on standby from state %0d", open_states[i]));
      check(vco_before || !vco_rise_seen, $sformatf("ring started on standby from state %0d", open_states[i]));
      check(!bias_en && !vco_en && !pump_en && !preset_en && div_rst && pfd_rst, "standby leaves a block on");
      run_us(20.0);
      standby = 1'b0;
      wait (dut.state != S_SLEEP);
      wait (dut.state != S_WAKE_BIAS);
      check(dut.state == S_PRESET, $sformatf("exit from a standby asked in state %0d skipped the preset",
            open_states[i]));
      wait_status(16'(1 << STATUS_SEARCH_DONE), 200.0, ok);
      check(ok, "band search after the standby exit did not finish");
      wait_status(16'(1 << STATUS_LOCKED), 60.0, ok);
      check(ok, "no lock after the standby exit");
      check_lock(REF_HZ * ratio_of(14, 26214), $sformatf("after standby from state %0d", open_states[i]));
    end
  endtask

  // A reference whose period alternates by 10 % each microsecond keeps the loop from
  // locking, while vctrl stays within the pump's compliance, so LOCK_WAIT times out
  // after LOCK_TIMEOUT cycles and the preset and band search run again. A steady
  // reference then locks on the new search.
  logic wobble   = 1'b0;                      // asked by the case
  logic wobbling = 1'b0;                      // the reference is off its nominal period

  always begin
    wait (wobble);
    wobbling = 1'b1;
    while (wobble) begin
      ref_half_fs = 1e15 / REF_HZ / 2.0 * (1.0 - TIMEOUT_SWING);
      #(1.0 * US);
      ref_half_fs = 1e15 / REF_HZ / 2.0 * (1.0 + TIMEOUT_SWING);
      #(1.0 * US);
    end
    ref_half_fs = 1e15 / REF_HZ / 2.0;
    wobbling = 1'b0;
  end

  task automatic case_lock_timeout();
    logic        ok;
    logic [15:0] word;
    real         limit_fs = real'(dut.LOCK_TIMEOUT) * 1e15 / REF_HZ;
    real         deadline;
    cold_start(14, 26214);
    timeouts = 0;
    wobble = 1'b1;
    wait_status(16'(1 << STATUS_LOST_LOCK), 20.0, ok);
    check(ok, "lost_lock not set by the alternating reference");
    deadline = $realtime + 2.0 * limit_fs;
    while (timeouts == 0 && $realtime < deadline) #(0.1 * US);
    wobble = 1'b0;
    wait (!wobbling);
    $display("  %0d time-outs, after %0.2f us in LOCK_WAIT against %0.2f us, vctrl %0.3f V", timeouts,
             waited_fs / US, limit_fs / US, vctrl_v);
    check(timeouts == 1, $sformatf("%0d time-outs of LOCK_WAIT, 1 expected", timeouts));
    check(magnitude(waited_fs - limit_fs) <= 1.0 * US, "LOCK_WAIT left after another time than LOCK_TIMEOUT");
    status(word);
    check(!word[STATUS_SEARCH_DONE], "search_done still set after the time-out");
    wait_status(16'(1 << STATUS_SEARCH_DONE), 200.0, ok);
    check(ok, "no band search after the time-out");
    if (ok) check_band(REF_HZ * ratio_of(14, 26214));
    wait_status(16'(1 << STATUS_LOCKED), 60.0, ok);
    check(ok, "no lock after the new band search");
    run_us(20.0);
    check_lock(REF_HZ * ratio_of(14, 26214), "after the time-out");
    check(timeouts == 1, "a time-out after the new lock");
  endtask

  // ---------------------------------------------------------------------------
  // Run one case, named by +case=NAME
  // ---------------------------------------------------------------------------

  initial begin
    string name;
    if (!$value$plusargs("case=%s", name)) $fatal(1, "no +case=NAME");
    case_name     = name;
    case_failures = 0;
    #(2 * ref_half_fs);

    case (name)
      "cold_640":    case_cold(12, 52429);
      "cold_720":    case_cold(14, 26214);
      "cold_800":    case_cold(16, 0);
      "retune":      case_retune();
      "path_offset": case_path_offset();
      "ramp":        case_ramp(-40.0, 125.0, 10.0);
      "cal_fail":    case_cal_fail();
      "standby":     case_standby();
      "loss":        case_loss();
      "bad_writes":  case_bad_writes();
      "standby_open": case_standby_open();
      "lock_timeout": case_lock_timeout();
      default:       $fatal(1, "unknown case %s", name);
    endcase

    // a model invariant that failed inside a case fails it
    $display("case %s %s, %0d failed checks, %0d model assertions, %0.1f us simulated", name,
             case_failures == 0 && model_params::violations == 0 ? "passed" : "failed", case_failures,
             model_params::violations, $realtime / US);
    $finish;
  end

endmodule
