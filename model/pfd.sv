// ---------------------------------------------------------------------------
// pfd.sv : tri-state phase-frequency detector with reset input
// ---------------------------------------------------------------------------

`timescale 1fs/1fs

module pfd (
  input  logic ref_clk,
  input  logic fb,
  input  logic rst,
  output logic up,
  output logic dn,
  output real  up_on_s,               // widths of the last completed cycle
  output real  dn_on_s,
  output real  phase_error_s,         // fb minus ref of that cycle
  output logic cycle_done
);

  real delay_s, reset_s;
  real up_set_s, dn_set_s;
  int  generation;

  initial begin
    delay_s = model_params::get("pfd_delay_s");
    reset_s = model_params::get("pfd_reset_s");
    if (delay_s < 0.0 || reset_s <= 0.0) $fatal(1, "model: PFD delay or reset width out of range");
    up = 1'b0;
    dn = 1'b0;
    up_on_s = 0.0;
    dn_on_s = 0.0;
    phase_error_s = 0.0;
    cycle_done = 1'b0;
  end

  // both set: the common reset clears them after its own delay
  task automatic settle();
    if (up && dn) fork
      begin
        automatic int own = generation;
        #(reset_s * 1e15);
        if (own == generation && up && dn) begin
          up_on_s = model_params::now_s() - up_set_s;
          dn_on_s = model_params::now_s() - dn_set_s;
          phase_error_s = dn_set_s - up_set_s;
          {up, dn} = 2'b00;
          cycle_done = ~cycle_done;
        end
      end
    join_none
  endtask

  always @(posedge ref_clk) if (!rst) fork
    begin
      automatic int own = generation;
      #(delay_s * 1e15);
      if (own == generation && !up) begin
        up_set_s = model_params::now_s();
        up = 1'b1;
        settle();
      end
    end
  join_none

  always @(posedge fb) if (!rst) fork
    begin
      automatic int own = generation;
      #(delay_s * 1e15);
      if (own == generation && !dn) begin
        dn_set_s = model_params::now_s();
        dn = 1'b1;
        settle();
      end
    end
  join_none

  always @(posedge rst) begin
    generation++;
    {up, dn} = 2'b00;
  end

endmodule
