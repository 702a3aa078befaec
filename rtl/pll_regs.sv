// ---------------------------------------------------------------------------
// pll_regs.sv : register block and ratio commit
// ---------------------------------------------------------------------------

module pll_regs
  import pll_regs_pkg::*;
#(
  parameter logic [15:0] CTRL_RESET = 16'h000c,
  parameter logic [15:0] INT_RESET  = 16'd14,
  parameter logic [15:0] FRAC_RESET = 16'd26214,
  parameter logic [5:0]  BAND_RESET = 6'd32,
  parameter logic [5:0]  TRIM_RESET = 6'd32
) (
  input  logic        clk,
  input  logic        rst_n,

  // bus
  input  logic        reg_sel,
  input  logic        reg_write,
  input  logic [3:0]  reg_addr,
  input  logic [15:0] reg_wdata,
  output logic [15:0] reg_rdata,

  // status in
  input  logic        locked,
  input  logic        lost_lock,
  input  logic        search_done,
  input  logic        cal_done,
  input  logic        cal_fail,
  input  logic [5:0]  band_now,
  input  logic [5:0]  trim_now,
  input  logic [3:0]  state,

  // controls out
  output logic        enable,
  output logic        standby,
  output logic        cal_en,
  output logic        band_force,
  output logic        trim_force,
  output logic [5:0]  band_value,
  output logic [5:0]  trim_value,
  output logic        lost_clear,

  // committed ratio
  input  logic        ratio_load,
  output logic        commit_pending,
  output logic [4:0]  int_ratio,
  output logic [15:0] frac
);

  logic        write;
  logic [15:0] ctrl;
  logic [15:0] int_word;
  logic [15:0] frac_word;
  logic        frac_en_next;
  logic [32:0] mean_ratio;
  logic        ratio_ok;
  logic [4:0]  int_next;
  logic [15:0] frac_next;
  logic        bad_ratio;

  assign write = reg_sel && reg_write;

  assign enable     = ctrl[CTRL_ENABLE];
  assign standby    = ctrl[CTRL_STANDBY];
  assign cal_en     = ctrl[CTRL_CAL_EN];
  assign band_force = ctrl[CTRL_BAND_FORCE];
  assign trim_force = ctrl[CTRL_TRIM_FORCE];
  assign lost_clear = write && reg_addr == ADDR_STATUS && reg_wdata[STATUS_LOST_LOCK];

  // A commit takes frac_en from the same write, so one CTRL write can set both.
  assign frac_en_next = reg_wdata[CTRL_FRAC_EN];
  assign mean_ratio   = {1'b0, int_word, 16'd0} + (frac_en_next ? {17'd0, frac_word} : 33'd0);
  assign ratio_ok     = mean_ratio >= RATIO_MIN && mean_ratio <= RATIO_MAX;

  // writes
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      ctrl       <= CTRL_RESET & ~(16'd1 << CTRL_COMMIT);
      int_word   <= INT_RESET;
      frac_word  <= FRAC_RESET;
      band_value <= BAND_RESET;
      trim_value <= TRIM_RESET;
    end else if (write) begin
      case (reg_addr)
        ADDR_CTRL: ctrl       <= reg_wdata & 16'h003f;
        ADDR_INT:  int_word   <= reg_wdata;
        ADDR_FRAC: frac_word  <= reg_wdata;
        ADDR_BAND: band_value <= reg_wdata[5:0];
        ADDR_TRIM: trim_value <= reg_wdata[5:0];
        default:   ;
      endcase
    end
  end

  // The committed ratio waits in int_next and frac_next until the sequencer
  // holds the modulator, which is the only time the fdiv domain may see it change.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      commit_pending <= 1'b0;
      bad_ratio      <= 1'b0;
      int_next       <= INT_RESET[4:0];
      frac_next      <= CTRL_RESET[CTRL_FRAC_EN] ? FRAC_RESET : 16'd0;
      int_ratio      <= INT_RESET[4:0];
      frac           <= CTRL_RESET[CTRL_FRAC_EN] ? FRAC_RESET : 16'd0;
    end else begin
      if (write && reg_addr == ADDR_CTRL && reg_wdata[CTRL_COMMIT]) begin
        if (ratio_ok) begin
          commit_pending <= 1'b1;
          bad_ratio      <= 1'b0;
          int_next       <= int_word[4:0];
          frac_next      <= frac_en_next ? frac_word : 16'd0;
        end else
          bad_ratio <= 1'b1;
      end else if (write && reg_addr == ADDR_STATUS && reg_wdata[STATUS_BAD_RATIO])
        bad_ratio <= 1'b0;

      if (ratio_load && !(write && reg_addr == ADDR_CTRL && reg_wdata[CTRL_COMMIT])) begin
        commit_pending <= 1'b0;
        int_ratio      <= int_next;
        frac           <= frac_next;
      end
    end
  end

  // reads
  always_comb begin
    reg_rdata = 16'd0;
    if (reg_sel) begin
      case (reg_addr)
        ADDR_CTRL:   reg_rdata = ctrl;
        ADDR_INT:    reg_rdata = int_word;
        ADDR_FRAC:   reg_rdata = frac_word;
        ADDR_BAND:   reg_rdata = {10'd0, band_now};
        ADDR_TRIM:   reg_rdata = {10'd0, trim_now};
        ADDR_STATUS: begin
          reg_rdata[STATUS_LOCKED]                      = locked;
          reg_rdata[STATUS_LOST_LOCK]                   = lost_lock;
          reg_rdata[STATUS_SEARCH_DONE]                 = search_done;
          reg_rdata[STATUS_CAL_DONE]                    = cal_done;
          reg_rdata[STATUS_CAL_FAIL]                    = cal_fail;
          reg_rdata[STATUS_BAD_RATIO]                   = bad_ratio;
          reg_rdata[STATUS_STATE_LSB +: 4]              = state;
        end
        default:     ;
      endcase
    end
  end

endmodule
