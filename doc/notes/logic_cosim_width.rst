Cosimulated Logic Stalled ngspice
=================================

1 Failure
---------

A short ngspice deck with the control logic in a d_cosim instance of Icarus
Verilog printed its initial solution and then made no progress, until it was
stopped after 120 s. The modulator alone ran in the same deck.

2 Cause
-------

The wrapper had 45 outputs, pll_logic's controls and the 16 bits of
reg_rdata. The same wrapper cut down to 32 outputs ran, and with 33 it stalled,
so the Icarus shim of d_cosim takes at most 32 outputs.

3 Fix
-----

benches/cosim/logic_cosim.sv leaves reg_rdata inside and has 29 outputs, and
its 29 inputs are within the same bound. locked is among the outputs, so the
deck can still see the lock detector. A check of the release timing with the
wrapper compiled for a start in the closed loop gave div_rst falling on the
sixth rising edge of ref_clk after rst_n and pfd_rst on the falling edge after
it, as doc/blocks/logic.rst section 1.7 gives.
