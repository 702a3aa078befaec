Switching Charge of the Steering Gates
======================================

1 Failure
---------

With the dump node held within 0.1 mV of vcp, development copies of the pulse
bench still gave -0.11 fC a cycle at slow and +0.14 fC at fast, about 1.5 %
of Icp over a 0.55 ns on-time at either corner. Typical gave -0.004 fC.

2 Cause
-------

Both transmission gates of a current are off near the crossing of up and upb,
so pout rises and nout falls by 10 to 20 mV at every edge. The cascode drains
settle back through the gate resistance with a time constant of 0.3 to 0.5 ns,
longer than the 0.15 to 0.26 ns reset pulse, so part of each excursion goes to
the dump node rather than to vcp. The source side and the sink side differ in
capacitance and in gate resistance, and the difference changes sign between
the corners. Wider gates were tried first. With every gate 2 um wide the fast
corner gave +0.55 fC, and with 4 um +1.61 fC, because the gate charge that
each edge moves grows with the width.

3 Fix
-----

The gates stay 1 um wide, and MIM capacitors of 75 fF on pout and 90 fF on
nout set the ratio of the two settling charges. Added capacitance on pout
lowers the charge at fast more than at slow, and capacitance on nout raises
it at slow more than at fast, so the pair was chosen from four development
runs to bring both corners near zero. The capacitors also raise the charge
that a dump node offset carries, from about 66 fF to about 230 fF a volt,
which the cascoded dump buffer keeps small inside the control range.
