Cosimulated Logic Lost an Output Change
=======================================

1 Failure
---------

In the first entry run of the standby bench (standby_entry, typical) the
logic held pfd_rst and div_rst and stopped the bias, ring and pump in the
order of the sequencer, but out_en never fell. The same logic in a deck of
digital sources alone lowered out_en on the fourth rising edge after standby,
as doc/blocks/logic.rst section 1.6 gives.

2 Cause
-------

In that run the divider's fdiv edge reached the logic 4.6 ps before the
reference edge on which out_en falls. The deck of sources alone, with fdiv
moved to that time, lost the change too. With fdiv from 2 ps after to 10 ps
before that reference edge the change was lost, and with fdiv 15 ps or more
away it was kept. d_cosim passes the two input events of one time step to
Icarus Verilog in turn and schedules the output changes with its delay
parameter (1 ns by default), and the change caused by the second event does
not reach its output. With the delay set to 10 ps no change was lost, but the
entry run then stopped on "time reversal in Icarus Shim VPI", as the divider
testbench once did (doc/notes/divider_cosim_time_reversal.rst).

3 Fix
-----

The delay stays at its default, and the standby bench's adc_bridge from fdiv to
the logic has a delay of 3 ns. In the entry run the phase error at the
detector lay between -0.2 and 2.2 ns, so fdiv reaches the logic about 3 to
5.5 ns after each rising reference edge and 4.5 ns or more before each falling
one. The ratio then changes about 4 ns after the divider's edge, far ahead of
the load register, which takes it four oscillator periods before the next
edge. The modulator's replayed fdiv pulses in the relock runs lie 3 ns or more
from every reference edge.

The loop bench uses the same cosimulated logic with a 5 ps bridge on fdiv.
There fdiv reaches the logic about 0.15 ns after ref_clk in lock, because of
the buffers on both, and no output of the logic changes on a rising reference
edge from LOCK_WAIT on. Its outputs were not checked for this loss.
