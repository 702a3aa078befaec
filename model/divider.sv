// ---------------------------------------------------------------------------
// divider.sv : ratio count placed on the ring's integrated phase
// ---------------------------------------------------------------------------

`timescale 1fs/1fs

module divider (
  input  logic       rst,
  input  logic [4:0] ratio,
  input  int         hit,              // counts the ring's target crossings
  input  real        period_s,
  output logic       arm,
  output real        count,
  output logic       request,
  output logic       fdiv,
  output int         period_count      // ring cycles in the period this fdiv edge starts
);

  localparam int LOAD_LEAD = 4;         // load register clock, input periods before the edge

  real  delay_s;
  logic first;
  int   hits_seen;
  logic [4:0] at_release, before_change;
  real  changed_s;
  int   generation;

  initial begin
    delay_s = model_params::get("divider_delay_s");
    if (delay_s < 0.0) $fatal(1, "model: divider_delay_s is negative");
    arm = 1'b0;
    fdiv = 1'b0;
    request = 1'b0;
    count = 0.0;
    period_count = 0;
    first = 1'b1;
    hits_seen = 0;
    changed_s = -1.0;
  end

  function automatic int decode(logic [4:0] code);
    if (code < 5'd8) model_params::violation($sformatf("divider ratio %0d outside 8 to 31", code));
    return (code >= 5'd16) ? int'(code) : 8 + int'(code[2:0]);
  endfunction

  // ---- Ratio bus ------------------------------------------------------------

  logic [4:0] bus_before;
  initial bus_before = 5'd0;
  always @(ratio) begin
    before_change = bus_before;
    bus_before = ratio;
    changed_s = model_params::now_s();
  end

  // ---- Reset and release ----------------------------------------------------

  always @(rst) begin
    generation++;
    if (rst) begin
      arm = 1'b0;
      fdiv = 1'b0;
    end else begin
      at_release = ratio;
      first = 1'b1;
      hits_seen = hit;
      arm = 1'b1;
    end
  end

  // ---- Output edges ---------------------------------------------------------

  // The load register takes the bus a few input periods before the edge, so a change later
  // than that belongs to the following period.
  always @(hit) if (hit != hits_seen && arm) begin
    int   cycles;
    logic [4:0] loaded;
    hits_seen = hit;
    if (first) loaded = at_release;
    else if (changed_s > model_params::now_s() - LOAD_LEAD * period_s) loaded = before_change;
    else loaded = ratio;
    first = 1'b0;
    cycles = decode(loaded);
    count = real'(cycles);
    request = ~request;

    fork
      begin
        automatic int own = generation;
        automatic int started = cycles;
        #(delay_s * 1e15);
        if (own == generation) begin
          period_count = started;
          fdiv = 1'b1;
          #(period_s * 1e15);
          if (own == generation) fdiv = 1'b0;
        end
      end
    join_none
  end

endmodule
