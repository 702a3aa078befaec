// ---------------------------------------------------------------------------
// fdiv_counter.sv : fdiv edge counter for the band search
// ---------------------------------------------------------------------------

module fdiv_counter #(
  parameter int WIDTH = 12
) (
  input  logic             fdiv,
  input  logic             rst_n,
  input  logic             gate,
  output logic             gate_seen,
  output logic [WIDTH-1:0] count
);

  logic gate_meta, gate_sync;

  // gate from the reference domain
  always_ff @(posedge fdiv or negedge rst_n) begin
    if (!rst_n) begin
      gate_meta <= 1'b0;
      gate_sync <= 1'b0;
    end else begin
      gate_meta <= gate;
      gate_sync <= gate_meta;
    end
  end

  // The first edge with the gate open restarts the count at one, so the count
  // holds exactly the edges seen while the gate was open. It saturates rather
  // than wrap, because a wrapped count would read as a slow band.
  always_ff @(posedge fdiv or negedge rst_n) begin
    if (!rst_n) begin
      gate_seen <= 1'b0;
      count     <= '0;
    end else begin
      gate_seen <= gate_sync;
      if (gate_sync && !gate_seen)
        count <= WIDTH'(1);
      else if (gate_sync && count != '1)
        count <= count + 1'b1;
    end
  end

endmodule
