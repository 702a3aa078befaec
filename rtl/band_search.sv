// ---------------------------------------------------------------------------
// band_search.sv : binary search of the oscillator band
// ---------------------------------------------------------------------------

module band_search #(
  parameter int          COUNT_CYCLES = 512,
  parameter int          BAND_SETTLE  = 8,
  parameter int          ACK_TIMEOUT  = 32,
  parameter int          WIDTH        = 12,
  parameter logic [5:0]  BAND_RESET   = 6'd32
) (
  input  logic             clk,
  input  logic             rst_n,
  input  logic             run,
  output logic             done,
  output logic [5:0]       band,
  output logic             gate,
  input  logic             gate_seen,
  input  logic [WIDTH-1:0] count
);

  typedef enum logic [2:0] {
    B_IDLE,
    B_SETTLE,
    B_DRAIN,
    B_GATE,
    B_READ,
    B_DECIDE,
    B_DONE
  } phase_t;

  typedef enum logic [1:0] {
    STEP_SAR,
    STEP_LOWER,
    STEP_UPPER
  } step_t;

  localparam int TIMER_WIDTH = $clog2(COUNT_CYCLES + BAND_SETTLE + ACK_TIMEOUT) + 1;
  localparam logic signed [WIDTH:0] TARGET = (WIDTH + 1)'(COUNT_CYCLES);

  phase_t                  phase;
  step_t                   step;
  logic [TIMER_WIDTH-1:0]  timer;
  logic [5:0]              result;
  logic [5:0]              bit_mask;
  logic                    ack_high;
  logic [WIDTH-1:0]        sample;
  logic [WIDTH:0]          lower_distance;

  // distance of a count from the target
  function automatic logic [WIDTH:0] distance(input logic [WIDTH-1:0] value);
    logic signed [WIDTH:0] difference;
    difference = $signed({1'b0, value}) - TARGET;
    return difference < 0 ? (WIDTH + 1)'(-difference) : (WIDTH + 1)'(difference);
  endfunction

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      phase          <= B_IDLE;
      step           <= STEP_SAR;
      timer          <= '0;
      result         <= '0;
      bit_mask       <= '0;
      band           <= BAND_RESET;
      gate           <= 1'b0;
      done           <= 1'b0;
      ack_high       <= 1'b0;
      sample         <= '0;
      lower_distance <= '0;
    end else if (!run) begin
      phase <= B_IDLE;
      gate  <= 1'b0;
      done  <= 1'b0;
    end else begin
      case (phase)
        B_IDLE: begin
          step     <= STEP_SAR;
          result   <= 6'd0;
          bit_mask <= 6'b100000;
          band     <= 6'b100000;
          timer    <= TIMER_WIDTH'(BAND_SETTLE);
          phase    <= B_SETTLE;
        end

        // ring and divider settle on the new band
        B_SETTLE: begin
          if (timer != 0)
            timer <= timer - 1'b1;
          else begin
            timer <= TIMER_WIDTH'(ACK_TIMEOUT);
            phase <= B_DRAIN;
          end
        end

        // previous gate closed in the fdiv domain
        B_DRAIN: begin
          if (!gate_seen || timer == 0) begin
            gate     <= 1'b1;
            ack_high <= 1'b0;
            timer    <= TIMER_WIDTH'(COUNT_CYCLES - 1);
            phase    <= B_GATE;
          end else
            timer <= timer - 1'b1;
        end

        // count window
        B_GATE: begin
          if (gate_seen)
            ack_high <= 1'b1;
          if (timer != 0)
            timer <= timer - 1'b1;
          else begin
            gate  <= 1'b0;
            timer <= TIMER_WIDTH'(ACK_TIMEOUT);
            phase <= B_READ;
          end
        end

        // The count is read once the closed gate has come back, so it no longer
        // moves. Without fdiv edges the gate never comes back and the count is zero.
        B_READ: begin
          if (gate_seen)
            ack_high <= 1'b1;
          if ((ack_high && !gate_seen) || timer == 0) begin
            sample <= ack_high ? count : '0;
            phase  <= B_DECIDE;
          end else
            timer <= timer - 1'b1;
        end

        B_DECIDE: begin
          timer <= TIMER_WIDTH'(BAND_SETTLE);
          phase <= B_SETTLE;
          case (step)
            // a high code adds capacitance, so a fast band keeps its bit
            STEP_SAR: begin
              if (sample > WIDTH'(COUNT_CYCLES))
                result <= result | bit_mask;
              if (bit_mask == 6'b000001) begin
                step <= STEP_LOWER;
                band <= (sample > WIDTH'(COUNT_CYCLES)) ? (result | bit_mask) : result;
              end else begin
                bit_mask <= bit_mask >> 1;
                band     <= (sample > WIDTH'(COUNT_CYCLES)) ? (result | bit_mask | (bit_mask >> 1))
                                                            : (result | (bit_mask >> 1));
              end
            end

            // final pair, the band found and the next slower one
            STEP_LOWER: begin
              lower_distance <= distance(sample);
              if (result == 6'd63)
                phase <= B_DONE;
              else begin
                step <= STEP_UPPER;
                band <= result + 1'b1;
              end
            end

            default: begin
              band  <= (distance(sample) < lower_distance) ? result + 1'b1 : result;
              phase <= B_DONE;
            end
          endcase
        end

        default: begin
          done <= 1'b1;
        end
      endcase
    end
  end

endmodule
