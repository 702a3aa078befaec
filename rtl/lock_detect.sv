// ---------------------------------------------------------------------------
// lock_detect.sv : lock and loss-of-lock detector
// ---------------------------------------------------------------------------

module lock_detect #(
  parameter int LOCK_CYCLES = 64,
  parameter int LOSS_CYCLES = 4
) (
  input  logic clk,
  input  logic rst_n,
  input  logic enable,
  input  logic up_mon,
  input  logic dn_mon,
  input  logic lost_clear,
  output logic locked,
  output logic lost_lock
);

  localparam int GOOD_WIDTH = $clog2(LOCK_CYCLES + 1);
  localparam int BAD_WIDTH  = $clog2(LOSS_CYCLES + 1);

  logic                  up_meta, up_sync, dn_meta, dn_sync;
  logic                  late;
  logic [GOOD_WIDTH-1:0] good;
  logic [BAD_WIDTH-1:0]  bad;

  // A pulse still high at the falling edge of ref_clk is at least half a
  // period long. Both samples are taken on falling edges, and the second flop
  // gives the first half a period to resolve.
  always_ff @(negedge clk or negedge rst_n) begin
    if (!rst_n) begin
      up_meta <= 1'b0;
      up_sync <= 1'b0;
      dn_meta <= 1'b0;
      dn_sync <= 1'b0;
    end else begin
      up_meta <= up_mon;
      up_sync <= up_meta;
      dn_meta <= dn_mon;
      dn_sync <= dn_meta;
    end
  end

  assign late = up_sync || dn_sync;

  // consecutive good and bad cycles
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      good      <= '0;
      bad       <= '0;
      locked    <= 1'b0;
      lost_lock <= 1'b0;
    end else begin
      if (lost_clear)
        lost_lock <= 1'b0;

      if (!enable) begin
        good   <= '0;
        bad    <= '0;
        locked <= 1'b0;
      end else if (late) begin
        good <= '0;
        if (bad != BAD_WIDTH'(LOSS_CYCLES))
          bad <= bad + 1'b1;
        if (locked && bad == BAD_WIDTH'(LOSS_CYCLES - 1)) begin
          locked    <= 1'b0;
          lost_lock <= 1'b1;
        end
      end else begin
        bad <= '0;
        if (good != GOOD_WIDTH'(LOCK_CYCLES))
          good <= good + 1'b1;
        if (good == GOOD_WIDTH'(LOCK_CYCLES - 1))
          locked <= 1'b1;
      end
    end
  end

endmodule
