// ---------------------------------------------------------------------------
// pll_logic.sv : synthesizer control logic and modulator
// ---------------------------------------------------------------------------

module pll_logic
  import pll_regs_pkg::*;
#(
  parameter int          BIAS_WAIT     = 50,
  parameter int          PRESET_WAIT   = 500,
  parameter int          COUNT_CYCLES  = 512,
  parameter int          LOCK_CYCLES   = 64,
  parameter int          LOSS_CYCLES   = 4,
  parameter int          CAL_SETTLE    = 400,
  parameter int          CAL_AZ        = 50,
  parameter int          CAL_SPACING   = 25,
  parameter int          CAL_DECISIONS = 16,
  parameter int          RING_LEAD     = 3,
  parameter int          RELEASE_LATE  = 3,
  parameter int          LOCK_TIMEOUT  = 2000,
  parameter logic        START_CLOSED  = 1'b0,
  parameter logic        START_SLEEP   = 1'b0,
  parameter logic [15:0] CTRL_RESET    = 16'h000c,
  parameter logic [15:0] INT_RESET     = 16'd14,
  parameter logic [15:0] FRAC_RESET    = 16'd26214,
  parameter logic [5:0]  BAND_RESET    = 6'd32,
  parameter logic [5:0]  TRIM_RESET    = 6'd32
) (
  input  logic        ref_clk,
  input  logic        rst_n,
  input  logic        standby,

  input  logic        reg_sel,
  input  logic        reg_write,
  input  logic [3:0]  reg_addr,
  input  logic [15:0] reg_wdata,
  output logic [15:0] reg_rdata,
  output logic        locked,

  input  logic        fdiv,
  input  logic        up_mon,
  input  logic        dn_mon,
  input  logic        cal_out,

  output logic        bias_en,
  output logic        pump_en,
  output logic        vco_en,
  output logic        preset_en,
  output logic        pfd_rst,
  output logic        div_rst,
  output logic        out_en,
  output logic [5:0]  band,
  output logic [5:0]  trim,
  output logic [4:0]  ratio,
  output logic        cal_chop,
  output logic        cal_zero,
  output logic        cal_az,
  output logic        cal_clk
);

  localparam int COUNT_WIDTH = 12;

  // ---------------------------------------------------------------------------
  // Resets and synchronizers
  // ---------------------------------------------------------------------------

  logic ref_rst_n;
  logic standby_pin;
  logic gate, gate_seen, gate_ack;
  logic decision;
  logic mod_arst_n, mod_rst_n;

  pll_reset_sync ref_reset (.clk(ref_clk), .arst_n(rst_n), .rst_n(ref_rst_n));

  pll_sync standby_sync  (.clk(ref_clk), .rst_n(ref_rst_n), .d(standby),   .q(standby_pin));
  pll_sync gate_ack_sync (.clk(ref_clk), .rst_n(ref_rst_n), .d(gate_seen), .q(gate_ack));
  pll_sync cal_out_sync  (.clk(ref_clk), .rst_n(ref_rst_n), .d(cal_out),   .q(decision));

  // ---------------------------------------------------------------------------
  // Registers
  // ---------------------------------------------------------------------------

  logic       enable, standby_bit, cal_en, band_force, trim_force, lost_clear;
  logic [5:0] band_value, trim_value;
  logic       ratio_load, commit_pending;
  logic [4:0] int_ratio;
  logic [15:0] frac;
  logic       lost_lock, search_done, searched, cal_done, cal_fail;
  logic [5:0] search_band, cal_trim;
  seq_state_t state;

  pll_regs #(
    .CTRL_RESET (CTRL_RESET),
    .INT_RESET  (INT_RESET),
    .FRAC_RESET (FRAC_RESET),
    .BAND_RESET (BAND_RESET),
    .TRIM_RESET (TRIM_RESET)
  ) regs (
    .clk            (ref_clk),
    .rst_n          (ref_rst_n),
    .reg_sel        (reg_sel),
    .reg_write      (reg_write),
    .reg_addr       (reg_addr),
    .reg_wdata      (reg_wdata),
    .reg_rdata      (reg_rdata),
    .locked         (locked),
    .lost_lock      (lost_lock),
    .search_done    (searched),
    .cal_done       (cal_done),
    .cal_fail       (cal_fail),
    .band_now       (band),
    .trim_now       (trim),
    .state          (state),
    .enable         (enable),
    .standby        (standby_bit),
    .cal_en         (cal_en),
    .band_force     (band_force),
    .trim_force     (trim_force),
    .band_value     (band_value),
    .trim_value     (trim_value),
    .lost_clear     (lost_clear),
    .ratio_load     (ratio_load),
    .commit_pending (commit_pending),
    .int_ratio      (int_ratio),
    .frac           (frac)
  );

  // ---------------------------------------------------------------------------
  // Sequencer
  // ---------------------------------------------------------------------------

  logic bias_next, vco_next, pump_next, preset_next, out_next;
  logic div_hold, pfd_hold, mod_hold, mod_hold_q;
  logic search_run, lock_enable, cal_run;

  pll_sequencer #(
    .BIAS_WAIT    (BIAS_WAIT),
    .PRESET_WAIT  (PRESET_WAIT),
    .RING_LEAD    (RING_LEAD),
    .LOCK_TIMEOUT (LOCK_TIMEOUT),
    .START_CLOSED (START_CLOSED),
    .START_SLEEP  (START_SLEEP)
  ) sequencer (
    .clk            (ref_clk),
    .rst_n          (ref_rst_n),
    .enable         (enable),
    .standby        (standby_bit || standby_pin),
    .commit_pending (commit_pending),
    .band_force     (band_force),
    .trim_force     (trim_force),
    .cal_en         (cal_en),
    .search_done    (search_done),
    .locked         (locked),
    .state          (state),
    .bias_en        (bias_next),
    .vco_en         (vco_next),
    .pump_en        (pump_next),
    .preset_en      (preset_next),
    .out_en         (out_next),
    .div_hold       (div_hold),
    .pfd_hold       (pfd_hold),
    .mod_hold       (mod_hold),
    .search_run     (search_run),
    .lock_enable    (lock_enable),
    .cal_run        (cal_run),
    .searched       (searched)
  );

  // ---------------------------------------------------------------------------
  // Band search, calibration and lock
  // ---------------------------------------------------------------------------

  logic [COUNT_WIDTH-1:0] count;
  logic                   cal_chop_next, cal_zero_next;

  band_search #(
    .COUNT_CYCLES (COUNT_CYCLES),
    .WIDTH        (COUNT_WIDTH),
    .BAND_RESET   (BAND_RESET)
  ) search (
    .clk       (ref_clk),
    .rst_n     (ref_rst_n),
    .run       (search_run),
    .done      (search_done),
    .band      (search_band),
    .gate      (gate),
    .gate_seen (gate_ack),
    .count     (count)
  );

  fdiv_counter #(.WIDTH(COUNT_WIDTH)) counter (
    .fdiv      (fdiv),
    .rst_n     (rst_n),
    .gate      (gate),
    .gate_seen (gate_seen),
    .count     (count)
  );

  trim_cal #(
    .CAL_SETTLE    (CAL_SETTLE),
    .CAL_AZ        (CAL_AZ),
    .CAL_SPACING   (CAL_SPACING),
    .CAL_DECISIONS (CAL_DECISIONS),
    .TRIM_RESET    (TRIM_RESET)
  ) cal (
    .clk      (ref_clk),
    .rst_n    (ref_rst_n),
    .clear    (!cal_en),
    .run      (cal_run),
    .decision (decision),
    .chop     (cal_chop_next),
    .zero     (cal_zero_next),
    .az       (cal_az),
    .strobe   (cal_clk),
    .trim     (cal_trim),
    .done     (cal_done),
    .fail     (cal_fail)
  );

  lock_detect #(
    .LOCK_CYCLES (LOCK_CYCLES),
    .LOSS_CYCLES (LOSS_CYCLES)
  ) lock (
    .clk        (ref_clk),
    .rst_n      (ref_rst_n),
    .enable     (lock_enable),
    .up_mon     (up_mon),
    .dn_mon     (dn_mon),
    .lost_clear (lost_clear),
    .locked     (locked),
    .lost_lock  (lost_lock)
  );

  assign band = band_force ? band_value : search_band;
  assign trim = trim_force ? trim_value : cal_trim;

  // ---------------------------------------------------------------------------
  // Analog controls
  // ---------------------------------------------------------------------------

  logic div_hold_q, div_hold_fall, pfd_hold_q;
  logic chop_fall, zero_fall;

  // enables from flops, so no decode glitch reaches the analog side
  always_ff @(posedge ref_clk or negedge ref_rst_n) begin
    if (!ref_rst_n) begin
      bias_en    <= 1'b0;
      vco_en     <= 1'b0;
      pump_en    <= 1'b0;
      preset_en  <= 1'b0;
      out_en     <= 1'b0;
      div_hold_q <= 1'b1;
      pfd_hold_q <= 1'b1;
      mod_hold_q <= 1'b1;
    end else begin
      bias_en    <= bias_next;
      vco_en     <= vco_next;
      pump_en    <= pump_next;
      preset_en  <= preset_next;
      out_en     <= out_next;
      div_hold_q <= div_hold;
      pfd_hold_q <= pfd_hold;
      mod_hold_q <= mod_hold;
    end
  end

  // PFD and divider resets, and the chop and zero lines of the front end, change
  // on the falling edge, away from the pulses that follow the rising edge. The
  // divider reset is released on the rising edge instead, and the PFD follows
  // half a period later, after the divider's first edge.
  always_ff @(negedge ref_clk or negedge ref_rst_n) begin
    if (!ref_rst_n) begin
      div_hold_fall <= 1'b1;
      pfd_rst       <= 1'b1;
      chop_fall     <= 1'b0;
      zero_fall     <= 1'b0;
    end else begin
      div_hold_fall <= div_hold_q;
      pfd_rst       <= pfd_hold_q;
      chop_fall     <= cal_chop_next;
      zero_fall     <= cal_zero_next;
    end
  end

  // The two flops of div_rst change on opposite edges, so the AND can't glitch.
  assign div_rst  = div_hold_q && div_hold_fall;
  assign cal_chop = chop_fall;
  assign cal_zero = zero_fall;

  // ---------------------------------------------------------------------------
  // Modulator, fdiv domain
  // ---------------------------------------------------------------------------

  // The hold resets the modulator at once and is released on fdiv edges. The
  // ratio and fraction change only under the hold, so they are steady for two
  // fdiv edges before the first one that uses them.
  assign mod_arst_n = rst_n && !mod_hold_q;
  assign ratio_load = mod_hold_q && commit_pending;

  pll_reset_sync mod_reset (.clk(fdiv), .arst_n(mod_arst_n), .rst_n(mod_rst_n));

  logic [4:0] mod_ratio, mod_ratio_late;

  mash111 #(.LATE(RELEASE_LATE)) modulator (
    .clk        (fdiv),
    .rst_n      (mod_rst_n),
    .int_ratio  (int_ratio),
    .frac       (frac),
    .ratio      (mod_ratio),
    .ratio_late (mod_ratio_late)
  );

  // First period after a release
  // The divider's first edge follows the fourth ring edge after div_rst falls, not
  // the first, so the period it starts is RELEASE_LATE edges shorter. The next edge
  // then falls where a divider started on the first ring edge would place it, and
  // the loop starts from a small phase error. first_seen is cleared by div_rst and
  // set by the divider's first edge; a flop with a reset, not a set, because its
  // clock to output is the start of a path timed to the divider's load.
  logic first_seen;

  always_ff @(posedge fdiv or posedge div_rst) begin
    if (div_rst) first_seen <= 1'b0;
    else         first_seen <= 1'b1;
  end

  assign ratio = (mod_ratio & {5{first_seen}}) | (mod_ratio_late & {5{!first_seen}});

endmodule
