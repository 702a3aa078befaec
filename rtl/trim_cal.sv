// ---------------------------------------------------------------------------
// trim_cal.sv : sink trim calibration and tracking
// ---------------------------------------------------------------------------

module trim_cal #(
  parameter int          CAL_SETTLE    = 400,
  parameter int          CAL_AZ        = 50,
  parameter int          CAL_SPACING   = 25,
  parameter int          CAL_DECISIONS = 16,
  parameter logic [5:0]  TRIM_RESET    = 6'd32
) (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       clear,
  input  logic       run,
  input  logic       decision,
  output logic       chop,
  output logic       zero,
  output logic       az,
  output logic       strobe,
  output logic [5:0] trim,
  output logic       done,
  output logic       fail
);

  typedef enum logic [1:0] {
    C_ZERO,
    C_SETTLE,
    C_DECIDE,
    C_NEXT
  } compare_t;

  typedef enum logic [1:0] {
    P_SEARCH0,
    P_SEARCH1,
    P_TRACK0,
    P_TRACK1
  } pass_t;

  localparam int TIMER_WIDTH = $clog2(CAL_SETTLE + CAL_SPACING) + 1;
  localparam int COUNT_WIDTH = $clog2(CAL_DECISIONS + 1);

  logic                    active;
  compare_t                compare;
  pass_t                   pass;
  logic [TIMER_WIDTH-1:0]  timer;
  logic [COUNT_WIDTH-1:0]  taken;
  logic [COUNT_WIDTH-1:0]  ones;
  logic [5:0]              result;
  logic [5:0]              bit_mask;
  logic [5:0]              code0;
  logic                    weaker0;
  logic                    agree0;
  logic                    weaker;
  logic                    clear_vote;
  logic [5:0]              code;

  // majority of the decisions, chop high reverses the meaning of out
  assign weaker     = (ones > COUNT_WIDTH'(CAL_DECISIONS / 2)) ^ chop;
  assign clear_vote = (ones != COUNT_WIDTH'(CAL_DECISIONS / 2));
  assign code       = weaker ? (result | bit_mask) : result;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      active   <= 1'b0;
      compare  <= C_ZERO;
      pass     <= P_SEARCH0;
      timer    <= '0;
      taken    <= '0;
      ones     <= '0;
      result   <= '0;
      bit_mask <= '0;
      code0    <= '0;
      weaker0  <= 1'b0;
      agree0   <= 1'b0;
      chop     <= 1'b0;
      zero     <= 1'b0;
      az       <= 1'b0;
      strobe   <= 1'b0;
      trim     <= TRIM_RESET;
      done     <= 1'b0;
      fail     <= 1'b0;
    end else if (clear || !run || fail) begin
      active <= 1'b0;
      zero   <= 1'b0;
      az     <= 1'b0;
      strobe <= 1'b0;
      if (clear) begin
        done <= 1'b0;
        fail <= 1'b0;
      end
    end else if (!active) begin
      // start, or resume tracking after a loss of lock
      active   <= 1'b1;
      pass     <= P_SEARCH0;
      if (done)
        pass <= P_TRACK0;
      chop     <= 1'b0;
      zero     <= 1'b1;
      compare  <= C_ZERO;
      timer    <= TIMER_WIDTH'(CAL_SETTLE - 1);
      result   <= 6'd0;
      bit_mask <= 6'b100000;
      if (!done)
        trim <= 6'b100000;
    end else begin
      case (compare)
        // chop set and both paths on UP, comparator auto-zeroed at the end
        C_ZERO: begin
          if (timer == TIMER_WIDTH'(CAL_AZ))
            az <= 1'b1;
          if (timer != 0)
            timer <= timer - 1'b1;
          else begin
            az      <= 1'b0;
            zero    <= 1'b0;
            timer   <= TIMER_WIDTH'(CAL_SETTLE - 1);
            compare <= C_SETTLE;
          end
        end

        // difference settles
        C_SETTLE: begin
          if (timer != 0)
            timer <= timer - 1'b1;
          else begin
            taken   <= '0;
            ones    <= '0;
            timer   <= '0;
            compare <= C_DECIDE;
          end
        end

        // One strobe every CAL_SPACING cycles. Each decision is read just before
        // the next strobe, well after the synchronizer has passed it.
        C_DECIDE: begin
          strobe <= (timer == 0);
          if (timer != TIMER_WIDTH'(CAL_SPACING - 1))
            timer <= timer + 1'b1;
          else begin
            timer <= '0;
            ones  <= ones + COUNT_WIDTH'(decision);
            taken <= taken + 1'b1;
            if (taken == COUNT_WIDTH'(CAL_DECISIONS - 1)) begin
              strobe  <= 1'b0;
              compare <= C_NEXT;
            end
          end
        end

        default: begin
          compare <= C_ZERO;
          zero    <= 1'b1;
          timer   <= TIMER_WIDTH'(CAL_SETTLE - 1);
          case (pass)
            // successive approximation, once in each chop state
            P_SEARCH0, P_SEARCH1: begin
              if (bit_mask != 6'b000001) begin
                result   <= code;
                bit_mask <= bit_mask >> 1;
                trim     <= code | (bit_mask >> 1);
              end else if (code == 6'd63 || code == 6'd0) begin
                trim <= code;
                fail <= 1'b1;
              end else if (pass == P_SEARCH0) begin
                code0    <= code;
                result   <= 6'd0;
                bit_mask <= 6'b100000;
                trim     <= 6'b100000;
                chop     <= 1'b1;
                pass     <= P_SEARCH1;
              end else begin
                trim <= 6'((7'(code0) + 7'(code) + 7'd1) >> 1);
                done <= 1'b1;
                chop <= 1'b0;
                pass <= P_TRACK0;
              end
            end

            // tracking, one step for two opposite-chop comparisons that agree
            P_TRACK0: begin
              weaker0 <= weaker;
              agree0  <= clear_vote;
              chop    <= 1'b1;
              pass    <= P_TRACK1;
            end

            default: begin
              chop <= 1'b0;
              pass <= P_TRACK0;
              if (agree0 && clear_vote && weaker0 == weaker) begin
                trim <= weaker ? trim + 1'b1 : trim - 1'b1;
                if ((weaker && trim == 6'd62) || (!weaker && trim == 6'd1))
                  fail <= 1'b1;
              end
            end
          endcase
        end
      endcase
    end
  end

endmodule
