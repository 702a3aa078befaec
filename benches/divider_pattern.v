// ---------------------------------------------------------------------------
// divider_pattern.v : ratio sequence for the divider testbench
// ---------------------------------------------------------------------------
`timescale 1ps / 1ps

module divider_pattern (input clk, output [9:0] halves);

  reg [4:0] ratios [0:1023];
  reg [4:0] early;
  reg [4:0] late;
  integer   length;
  integer   index;
  integer   i, m;

  task add(input integer value);
    begin
      ratios[length] = value;
      length = length + 1;
    end
  endtask

  // 15 to 16 and back, stepping after 1 to last periods of 15
  task steps(input integer last);
    for (m = 1; m <= last; m = m + 1) begin
      repeat (m) add(15);
      add(16);
      if (m % 2 == 0)
        add(16);
    end
  endtask

  initial begin
    length = 0;

`ifdef STEPS_ONLY
    // part one, 720 MHz
    steps(3);
    add(15);

    // part two, top frequency
    steps(2);
    add(15);
`else
    // part one, 720 MHz
    steps(6);
    for (i = 9; i <= 20; i = i + 1)
      add(i);
    for (i = 20; i >= 9; i = i - 1)
      add(i);
    for (i = 16; i <= 20; i = i + 1) begin
      add(9);
      add(i);
    end
    for (i = 0; i < 3; i = i + 1) begin
      add(9);
      add(20);
    end

    // part two, top frequency
    steps(3);
    for (i = 9; i <= 20; i = i + 1)
      add(i);
    for (i = 0; i < 3; i = i + 1) begin
      add(9);
      add(20);
    end
    add(9);
`endif

    index = 0;
    early = ratios[0];
    late = 0;
  end

  assign halves = {early, late};

  // The bus is early XOR late, and the late half reaches the XOR gates 0.8 ns
  // after the early half. Each new ratio changes one half only, so it appears
  // about 0.2 ns or 1 ns after the rising edge of out, in turn. The module has
  // no delays of its own, because delayed outputs made d_cosim report time
  // reversal.
  always @(posedge clk) begin
    index = index + 1;
    if (index < length) begin
      if (index % 2)
        early = ratios[index] ^ late;
      else
        late = ratios[index] ^ early;
    end
  end

endmodule
