// ---------------------------------------------------------------------------
// pll_sequencer.sv : start-up, lock, calibration and standby sequence
// ---------------------------------------------------------------------------

module pll_sequencer
  import pll_regs_pkg::*;
#(
  parameter int   BIAS_WAIT    = 50,
  parameter int   PRESET_WAIT  = 500,
  parameter int   RING_LEAD    = 3,
  parameter int   LOCK_TIMEOUT = 2000,
  parameter logic START_CLOSED = 1'b0,
  parameter logic START_SLEEP  = 1'b0
) (
  input  logic       clk,
  input  logic       rst_n,

  // requests
  input  logic       enable,
  input  logic       standby,
  input  logic       commit_pending,
  input  logic       band_force,
  input  logic       trim_force,
  input  logic       cal_en,
  input  logic       search_done,
  input  logic       locked,

  // block controls
  output seq_state_t state,
  output logic       bias_en,
  output logic       vco_en,
  output logic       pump_en,
  output logic       preset_en,
  output logic       out_en,
  output logic       div_hold,
  output logic       pfd_hold,
  output logic       mod_hold,
  output logic       search_run,
  output logic       lock_enable,
  output logic       cal_run,
  output logic       searched
);

  localparam int TIMER_WIDTH = $clog2(BIAS_WAIT + PRESET_WAIT + RING_LEAD + LOCK_TIMEOUT + 2) + 1;

  seq_state_t             next_state;
  logic [TIMER_WIDTH-1:0] timer;
  logic [TIMER_WIDTH-1:0] next_timer;
  logic                   running;
  logic                   closed;
  logic                   open_loop;
  logic                   timed_out;
  logic                   band_ready;

  assign running = state != S_IDLE && state != S_SLEEP_IN && state != S_SLEEP
                && state != S_WAKE_BIAS && state != S_WAKE_RING;
  assign closed  = state == S_LOCK_WAIT || state == S_LOCKED || state == S_CAL;

  // the ring's loop is open and the pump off, so standby needs no cycle of SLEEP_IN
  assign open_loop = state == S_BIAS || state == S_PRESET || state == S_SEARCH;

  // LOCK_WAIT gave up on this band, and the preset and search run again
  assign timed_out = state == S_LOCK_WAIT && next_state == S_PRESET;

  // next state
  always_comb begin
    next_state = state;
    next_timer = timer == 0 ? timer : timer - 1'b1;

    if (!enable)
      next_state = S_IDLE;
    else if (standby && open_loop)
      next_state = S_SLEEP;
    else if (standby && running && state != S_COMMIT)
      next_state = S_SLEEP_IN;
    else if (commit_pending && (state == S_SEARCH || state == S_CLOSE || closed))
      next_state = S_COMMIT;
    else begin
      case (state)
        S_IDLE: begin
          next_state = S_BIAS;
          next_timer = TIMER_WIDTH'(BIAS_WAIT - 1);
        end

        // bias settles
        S_BIAS: begin
          if (timer == 0) begin
            next_state = S_PRESET;
            next_timer = TIMER_WIDTH'(PRESET_WAIT - 1);
          end
        end

        // C1 charges to the preset voltage with the pump off
        S_PRESET: begin
          if (timer == 0 && !commit_pending) begin
            next_state = S_SEARCH;
            if (band_force)
              next_state = S_CLOSE;
            next_timer = TIMER_WIDTH'(RING_LEAD - 1);
          end
        end

        S_SEARCH: begin
          if (search_done) begin
            next_state = S_CLOSE;
            next_timer = TIMER_WIDTH'(RING_LEAD - 1);
          end
        end

        // divider and PFD held with the pump on, then released together
        S_CLOSE: begin
          if (timer == 0) begin
            next_state = S_LOCK_WAIT;
            next_timer = TIMER_WIDTH'(LOCK_TIMEOUT - 1);
          end
        end

        // A loop that has not locked in LOCK_TIMEOUT cycles has lost its band, by a
        // drift past the band's headroom or a reference step, so the preset and the
        // band search run again.
        S_LOCK_WAIT: begin
          if (locked && cal_en && !trim_force)
            next_state = S_CAL;
          else if (locked)
            next_state = S_LOCKED;
          else if (timer == 0) begin
            next_state = S_PRESET;
            next_timer = TIMER_WIDTH'(PRESET_WAIT - 1);
          end
        end

        S_LOCKED: begin
          if (!locked) begin
            next_state = S_LOCK_WAIT;
            next_timer = TIMER_WIDTH'(LOCK_TIMEOUT - 1);
          end else if (cal_en && !trim_force)
            next_state = S_CAL;
        end

        S_CAL: begin
          if (!locked) begin
            next_state = S_LOCK_WAIT;
            next_timer = TIMER_WIDTH'(LOCK_TIMEOUT - 1);
          end else if (!cal_en || trim_force)
            next_state = S_LOCKED;
        end

        // the ratio is loaded while the modulator is held
        S_COMMIT: begin
          if (!commit_pending) begin
            next_state = S_PRESET;
            next_timer = TIMER_WIDTH'(PRESET_WAIT - 1);
          end
        end

        // PFD and divider are held for a cycle before the ring and bias stop
        S_SLEEP_IN: begin
          next_state = S_SLEEP;
        end

        S_SLEEP: begin
          if (!standby) begin
            next_state = S_WAKE_BIAS;
            next_timer = TIMER_WIDTH'(BIAS_WAIT - 1);
          end
        end

        S_WAKE_BIAS: begin
          if (timer == 0 && band_ready) begin
            next_state = S_WAKE_RING;
            next_timer = TIMER_WIDTH'(RING_LEAD - 1);
          end else if (timer == 0) begin
            next_state = S_PRESET;
            next_timer = TIMER_WIDTH'(PRESET_WAIT - 1);
          end
        end

        // the ring runs RING_LEAD cycles before the divider is released
        S_WAKE_RING: begin
          if (timer == 0) begin
            next_state = S_LOCK_WAIT;
            next_timer = TIMER_WIDTH'(LOCK_TIMEOUT - 1);
          end
        end

        default: next_state = S_IDLE;
      endcase
    end
  end

  // The band is ready once a search has finished or a forced band has been
  // closed on. A standby exit without it goes back through the preset. A start in
  // the closed loop leaves reset as a standby exit does, with the ring running,
  // and a start in standby leaves it in SLEEP with the band kept.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state      <= START_SLEEP ? S_SLEEP : START_CLOSED ? S_WAKE_RING : S_IDLE;
      timer      <= START_CLOSED && !START_SLEEP ? TIMER_WIDTH'(RING_LEAD - 1) : '0;
      band_ready <= START_CLOSED || START_SLEEP;
      searched   <= 1'b0;
    end else begin
      state <= next_state;
      timer <= next_timer;
      if (next_state == S_IDLE || next_state == S_COMMIT || timed_out)
        band_ready <= 1'b0;
      else if (next_state == S_CLOSE)
        band_ready <= 1'b1;
      if (next_state == S_IDLE || next_state == S_COMMIT || timed_out)
        searched <= 1'b0;
      else if (state == S_SEARCH && search_done)
        searched <= 1'b1;
    end
  end

  // block controls, decoded from the state
  assign bias_en     = state != S_IDLE && state != S_SLEEP;
  assign vco_en      = state != S_IDLE && state != S_BIAS && state != S_SLEEP && state != S_WAKE_BIAS;
  assign pump_en     = state == S_CLOSE || closed || state == S_WAKE_RING || state == S_SLEEP_IN;
  assign preset_en   = state == S_PRESET || state == S_SEARCH || state == S_CLOSE || state == S_COMMIT;
  assign out_en      = closed;
  assign div_hold    = state != S_SEARCH && !closed;
  assign pfd_hold    = !closed;
  assign mod_hold    = state == S_IDLE || state == S_BIAS || state == S_PRESET || state == S_COMMIT;
  assign search_run  = state == S_SEARCH;
  assign lock_enable = closed;
  assign cal_run     = state == S_CAL;

endmodule
