// ---------------------------------------------------------------------------
// model_tb.sv : loop model scenarios around the plant and the logic
// ---------------------------------------------------------------------------

`timescale 1fs/1fs

module model_tb;

  import pll_regs_pkg::*;

  // ---- Scenario -------------------------------------------------------------

  string mode, log_name;
  real   t_end_s, temp_start, temp_stop, ramp_rate, mismatch, path_offset;
  real   period_s, step_s, period_new_s, standby_s, settle_s, log_from_s;
  int    step_edge, period_edge, int_ratio, frac, use_cal, pump_stuck_off, log_cycles;
  int    log_fd;
  logic  direct;

  // ---- Signals --------------------------------------------------------------

  logic       ref_clk, rst_n, standby;
  logic       reg_sel, reg_write;
  logic [3:0] reg_addr;
  logic [15:0] reg_wdata, reg_rdata;
  logic       locked;
  logic       fdiv, up_mon, dn_mon, cal_out;
  logic       bias_en, pump_en, vco_en, preset_en, pfd_rst, div_rst, out_en;
  logic [5:0] band, trim;
  logic [4:0] ratio;
  logic       cal_chop, cal_zero, cal_az, cal_clk;
  real        temp_c, vctrl_v, phase_error_s, f_ring_hz;

  // logic side
  logic       l_bias_en, l_pump_en, l_vco_en, l_preset_en, l_pfd_rst, l_div_rst, l_out_en;
  logic [5:0] l_band, l_trim;
  logic [4:0] l_ratio;
  logic       l_cal_chop, l_cal_zero, l_cal_az, l_cal_clk;
  // preset side
  logic       d_bias_en, d_pump_en, d_vco_en, d_preset_en, d_pfd_rst, d_div_rst, d_out_en;
  logic [5:0] d_band, d_trim;
  logic [4:0] d_ratio;
  logic       d_cal_chop, d_cal_zero, d_cal_az, d_cal_clk;
  logic       pump_block;

  pll_logic logic_i (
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
    .bias_en   (l_bias_en),
    .pump_en   (l_pump_en),
    .vco_en    (l_vco_en),
    .preset_en (l_preset_en),
    .pfd_rst   (l_pfd_rst),
    .div_rst   (l_div_rst),
    .out_en    (l_out_en),
    .band      (l_band),
    .trim      (l_trim),
    .ratio     (l_ratio),
    .cal_chop  (l_cal_chop),
    .cal_zero  (l_cal_zero),
    .cal_az    (l_cal_az),
    .cal_clk   (l_cal_clk)
  );

  model_driver driver_i (
    .ref_clk   (ref_clk),
    .fdiv      (fdiv),
    .bias_en   (d_bias_en),
    .pump_en   (d_pump_en),
    .vco_en    (d_vco_en),
    .preset_en (d_preset_en),
    .pfd_rst   (d_pfd_rst),
    .div_rst   (d_div_rst),
    .out_en    (d_out_en),
    .band      (d_band),
    .trim      (d_trim),
    .ratio     (d_ratio),
    .cal_chop  (d_cal_chop),
    .cal_zero  (d_cal_zero),
    .cal_az    (d_cal_az),
    .cal_clk   (d_cal_clk)
  );

  // The preset runs need no sequencer, so the driver takes the logic's place there.
  assign {bias_en, vco_en, preset_en, pfd_rst, div_rst, out_en} = direct
      ? {d_bias_en, d_vco_en, d_preset_en, d_pfd_rst, d_div_rst, d_out_en}
      : {l_bias_en, l_vco_en, l_preset_en, l_pfd_rst, l_div_rst, l_out_en};
  assign pump_en = (direct ? d_pump_en : l_pump_en) && !pump_block;
  assign {band, trim, ratio} = direct ? {d_band, d_trim, d_ratio} : {l_band, l_trim, l_ratio};
  assign {cal_chop, cal_zero, cal_az, cal_clk} = direct
      ? {d_cal_chop, d_cal_zero, d_cal_az, d_cal_clk}
      : {l_cal_chop, l_cal_zero, l_cal_az, l_cal_clk};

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
    .path_offset_s (path_offset),
    .mismatch_add  (mismatch),
    .vctrl_v       (vctrl_v),
    .phase_error_s (phase_error_s),
    .f_ring_hz     (f_ring_hz)
  );

  // ---- Options --------------------------------------------------------------

  function automatic real real_arg(string name, real fallback);
    real value;
    if ($value$plusargs({name, "=%g"}, value)) return value;
    return fallback;
  endfunction

  function automatic int int_arg(string name, int fallback);
    int value;
    if ($value$plusargs({name, "=%d"}, value)) return value;
    return fallback;
  endfunction

  initial begin
    if (!$value$plusargs("mode=%s", mode)) $fatal(1, "model_tb: no +mode=direct|logic");
    if (mode != "direct" && mode != "logic") $fatal(1, "model_tb: unknown mode %s", mode);
    direct = (mode == "direct");
    if (!$value$plusargs("log=%s", log_name)) $fatal(1, "model_tb: no +log=FILE");
    log_fd = $fopen(log_name, "w");
    if (log_fd == 0) $fatal(1, "model_tb: cannot write %s", log_name);

    t_end_s        = real_arg("t_end", 0.0);
    temp_start     = real_arg("temp", model_params::get("temp_c"));
    temp_stop      = real_arg("temp_stop", temp_start);
    ramp_rate      = real_arg("ramp_rate", 1e4);
    settle_s       = real_arg("settle", 2e-6);
    mismatch       = real_arg("mismatch", 0.0);
    path_offset    = real_arg("path_offset", 0.0);
    period_s       = 20e-9;
    step_edge      = int_arg("step_edge", -1);
    step_s         = real_arg("step_s", 0.0);
    period_edge    = int_arg("period_edge", -1);
    period_new_s   = real_arg("period_new", period_s);
    standby_s      = real_arg("standby", 0.0);
    int_ratio      = int_arg("int", 14);
    frac           = int_arg("frac", 0);
    use_cal        = int_arg("cal", 1);
    pump_stuck_off = int_arg("pump_stuck_off", 0);
    log_from_s     = real_arg("log_from", 0.0);
    log_cycles     = int_arg("log_cycles", 0);
    if (t_end_s <= 0.0 && direct) $fatal(1, "model_tb: no +t_end for a preset run");
    temp_c = temp_start;
    pump_block = 1'b0;
    $fdisplay(log_fd, "# model_tb %s, parameters %s", mode, model_params::file_name);
  end

  function automatic real now_s();
    return $realtime * 1e-15;
  endfunction

  // ---- Reference ------------------------------------------------------------

  int ref_edges;
  initial begin
    ref_clk = 1'b0;
    ref_edges = 0;
    #(10e-9 * 1e15);
    forever begin
      real low_s;
      ref_edges++;
      if (ref_edges == period_edge) begin
        period_s = period_new_s;
        $fdisplay(log_fd, "E period %.16e", now_s());
      end
      if (ref_edges == step_edge) $fdisplay(log_fd, "E step %.16e", now_s());
      ref_clk = 1'b1;
      #(0.5 * period_s * 1e15);
      ref_clk = 1'b0;
      low_s = 0.5 * period_s;
      if (ref_edges + 1 == step_edge) low_s -= step_s;
      #(low_s * 1e15);
    end
  end

  // ---- Logs -----------------------------------------------------------------

  always @(posedge ref_clk) if (now_s() >= log_from_s) $fdisplay(log_fd, "R %.16e", now_s());

  always @(posedge fdiv) if (now_s() >= log_from_s)
    $fdisplay(log_fd, "F %.16e %0d", now_s(), plant.divider_i.period_count);

  always @(plant.ring_i.sampled) if (plant.ring_i.sample_s > 0.0 && now_s() >= log_from_s)
    $fdisplay(log_fd, "P %.16e %.16e", plant.ring_i.phase_time_s, plant.ring_i.phase_cycles);

  always @(plant.pfd_i.cycle_done) if (log_cycles != 0 && now_s() >= log_from_s)
    $fdisplay(log_fd, "C %.16e %.6e %.6e", now_s(), plant.pfd_i.up_on_s, plant.pfd_i.dn_on_s);

  always @(trim) if (now_s() > 0.0) $fdisplay(log_fd, "T %.16e %0d", now_s(), trim);

  always @(posedge locked) $fdisplay(log_fd, "E locked %.16e", now_s());
  always @(negedge locked) if (now_s() > 0.0) $fdisplay(log_fd, "E unlocked %.16e", now_s());

  // ---- Watch over a window --------------------------------------------------

  logic watching;
  real  vctrl_low, vctrl_high;
  int   slips, fdiv_in_cycle, unlocks;
  longint count_sum, count_edges;

  initial begin
    watching = 1'b0;
    vctrl_low = 1e9;
    vctrl_high = -1e9;
    slips = 0;
    unlocks = 0;
    fdiv_in_cycle = 1;
    count_sum = 0;
    count_edges = 0;
  end

  always @(plant.filter_i.changed) if (watching) begin
    if (vctrl_v < vctrl_low) vctrl_low = vctrl_v;
    if (vctrl_v > vctrl_high) vctrl_high = vctrl_v;
  end

  always @(posedge fdiv) begin
    fdiv_in_cycle++;
    count_sum += plant.divider_i.period_count;
    count_edges++;
  end

  // Every reference period, counted between falling edges, must hold exactly one fdiv edge, or
  // a cycle has slipped. The modulator moves fdiv by up to a few ns about the rising edge.
  always @(negedge ref_clk) begin
    if (watching && fdiv_in_cycle != 1) begin
      slips++;
      $fdisplay(log_fd, "E slip %.16e %0d", now_s(), fdiv_in_cycle);
    end
    fdiv_in_cycle = 0;
  end

  always @(negedge locked) if (watching) unlocks++;

  // ---- Register access ------------------------------------------------------

  task automatic write_register(logic [3:0] address, logic [15:0] data);
    @(negedge ref_clk);
    {reg_sel, reg_write, reg_addr, reg_wdata} = {1'b1, 1'b1, address, data};
    @(negedge ref_clk);
    {reg_sel, reg_write} = 2'b00;
  endtask

  task automatic read_register(logic [3:0] address, output logic [15:0] data);
    @(negedge ref_clk);
    {reg_sel, reg_write, reg_addr} = {1'b1, 1'b0, address};
    @(negedge ref_clk);
    data = reg_rdata;
    reg_sel = 1'b0;
  endtask

  task automatic wait_for(string what, real limit_s);
    real deadline = now_s() + limit_s;
    while (now_s() < deadline) begin
      logic [15:0] status;
      if (what == "locked" && locked) return;
      if (what == "cal_done") begin
        read_register(ADDR_STATUS, status);
        if (status[STATUS_CAL_DONE]) return;
      end
      repeat (50) @(posedge ref_clk);
    end
    $fdisplay(log_fd, "E timeout_%s %.16e", what, now_s());
    finish();
  endtask

  // ---- Ending ---------------------------------------------------------------

  task automatic finish();
    logic [15:0] value;
    $fdisplay(log_fd, "S end_s %.16e", now_s());
    $fdisplay(log_fd, "S fdiv_edges %0d", count_edges);
    $fdisplay(log_fd, "S vctrl_v %.9f", vctrl_v);
    $fdisplay(log_fd, "S vcp_v %.9f", plant.vcp);
    $fdisplay(log_fd, "S trim %0d", trim);
    $fdisplay(log_fd, "S band %0d", band);
    $fdisplay(log_fd, "S iup_a %.9e", plant.pump_i.source_a);
    $fdisplay(log_fd, "S idn_a %.9e", plant.pump_i.sink_a);
    $fdisplay(log_fd, "S vctrl_low %.9f", vctrl_low);
    $fdisplay(log_fd, "S vctrl_high %.9f", vctrl_high);
    $fdisplay(log_fd, "S slips %0d", slips);
    $fdisplay(log_fd, "S unlocks %0d", unlocks);
    $fdisplay(log_fd, "S assertions %0d", model_params::violations);
    $fdisplay(log_fd, "S done 1");
    $fclose(log_fd);
    $finish;
  endtask

  // ---- Sequences ------------------------------------------------------------

  initial begin
    {reg_sel, reg_write, reg_addr, reg_wdata} = '0;
    // a falling rst_n, so that the logic's asynchronous resets act at the start
    rst_n = 1'b1;
    standby = 1'b0;
    #1;
    rst_n = 1'b0;
    if (direct) begin
      #(t_end_s * 1e15);
      finish();
    end

    // cold start at the start temperature, after the logic's reset synchronizer has let go
    #(45e-9 * 1e15);
    rst_n = 1'b1;
    repeat (8) @(posedge ref_clk);
    write_register(ADDR_INT, 16'(int_ratio));
    write_register(ADDR_FRAC, 16'(frac));
    write_register(ADDR_CTRL, 16'((1 << CTRL_ENABLE) | (frac != 0 ? 1 << CTRL_FRAC_EN : 0)
                                 | (use_cal != 0 ? 1 << CTRL_CAL_EN : 0) | (1 << CTRL_COMMIT)));
    $fdisplay(log_fd, "E start %.16e", now_s());
    wait_for("locked", 1e-3);
    if (use_cal != 0) begin
      wait_for("cal_done", 2e-3);
      $fdisplay(log_fd, "E cal_done %.16e", now_s());
    end
    #(settle_s * 1e15);
    $fdisplay(log_fd, "E settled %.16e", now_s());
    $fdisplay(log_fd, "S settled_ratio %.6f", real'(count_sum) / (count_edges > 0 ? count_edges : 1));
    $fdisplay(log_fd, "S settled_trim %0d", trim);

    // standby and relock
    if (standby_s > 0.0) begin
      @(negedge ref_clk);
      standby = 1'b1;
      $fdisplay(log_fd, "E standby %.16e", now_s());
      #(standby_s * 1e15);
      @(negedge ref_clk);
      if (pump_stuck_off != 0) pump_block = 1'b1;
      standby = 1'b0;
      $fdisplay(log_fd, "E wake %.16e", now_s());
    end

    // temperature ramp with the loop watched
    if (temp_stop != temp_start) begin
      real rate;
      rate = (temp_stop > temp_start) ? model_params::magnitude(ramp_rate) : -model_params::magnitude(ramp_rate);
      watching = 1'b1;
      vctrl_low = vctrl_v;
      vctrl_high = vctrl_v;
      $fdisplay(log_fd, "E ramp %.16e", now_s());
      while ((rate > 0.0) ? temp_c < temp_stop : temp_c > temp_stop) begin
        #(1e-6 * 1e15);
        temp_c += rate * 1e-6;
        if ((rate > 0.0) ? temp_c > temp_stop : temp_c < temp_stop) temp_c = temp_stop;
      end
      $fdisplay(log_fd, "E ramp_end %.16e", now_s());
    end

    #(t_end_s * 1e15);
    finish();
  end

endmodule
