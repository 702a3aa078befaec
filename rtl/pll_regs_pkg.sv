// ---------------------------------------------------------------------------
// pll_regs_pkg.sv : register addresses, fields and ratio limits
// ---------------------------------------------------------------------------

package pll_regs_pkg;

  // addresses
  localparam logic [3:0] ADDR_CTRL   = 4'd0;
  localparam logic [3:0] ADDR_INT    = 4'd1;
  localparam logic [3:0] ADDR_FRAC   = 4'd2;
  localparam logic [3:0] ADDR_BAND   = 4'd3;
  localparam logic [3:0] ADDR_TRIM   = 4'd4;
  localparam logic [3:0] ADDR_STATUS = 4'd5;

  // CTRL bits
  localparam int CTRL_ENABLE     = 0;
  localparam int CTRL_STANDBY    = 1;
  localparam int CTRL_FRAC_EN    = 2;
  localparam int CTRL_CAL_EN     = 3;
  localparam int CTRL_BAND_FORCE = 4;
  localparam int CTRL_TRIM_FORCE = 5;
  localparam int CTRL_COMMIT     = 6;

  // STATUS bits
  localparam int STATUS_LOCKED      = 0;
  localparam int STATUS_LOST_LOCK   = 1;
  localparam int STATUS_SEARCH_DONE = 2;
  localparam int STATUS_CAL_DONE    = 3;
  localparam int STATUS_CAL_FAIL    = 4;
  localparam int STATUS_BAD_RATIO   = 5;
  localparam int STATUS_STATE_LSB   = 8;

  // Mean ratio in units of 2^-16. The lower limit is 12.8 rounded up to the next
  // step, so INT 12 with FRAC 52429 is the lowest ratio taken.
  localparam logic [32:0] RATIO_MIN = 33'd838861;
  localparam logic [32:0] RATIO_MAX = 33'd1048576;

  // sequencer states
  typedef enum logic [3:0] {
    S_IDLE       = 4'd0,
    S_BIAS       = 4'd1,
    S_PRESET     = 4'd2,
    S_SEARCH     = 4'd3,
    S_CLOSE      = 4'd4,
    S_LOCK_WAIT  = 4'd5,
    S_LOCKED     = 4'd6,
    S_CAL        = 4'd7,
    S_COMMIT     = 4'd8,
    S_SLEEP_IN   = 4'd9,
    S_SLEEP      = 4'd10,
    S_WAKE_BIAS  = 4'd11,
    S_WAKE_RING  = 4'd12
  } seq_state_t;

endpackage
