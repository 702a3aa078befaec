res_xhigh_po Runaway in Transient
=================================

1 Failure
---------

With a res_xhigh_po_0p35 resistor (L 100 um, 0.74 MOhm) as the weak pull-down
of the start-up sense node, the bias bench transient at the slow corner and
-40 C settled with that node at -2.25e8 V and the start-up logic above vdd.
The operating point had been correct.

2 Cause
-------

The kit's res_xhigh_po body resistance carries a voltage coefficient that turns
negative beyond several hundred volts across the device. A Newton step landed there and
the solver kept the negative-resistance solution.

3 Fix
-----

The pull-down is a stack of three en-gated nfet_01v8 (W 0.42 um, L 10 um). The
bias cell uses only res_high_po, whose model is linear, for its resistors.
