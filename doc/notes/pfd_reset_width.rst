PFD Reset Width Far Over Target
===============================

1 Failure
---------

The first cut of the detector gave UP and DN pulses of 970 ps with aligned
inputs at the typical corner (benches/pfd.sp), against a target of 200 ps.

2 Cause
-------

Each flip-flop node carried a static keeper whose feedback devices had a
length of 1 um, which put about 7 fF of gate on every node. The reset was a
NAND of the two flip-flop outputs, two delay inverters and a NAND with rst,
so the loop from a set edge to the clear held seven loaded gates.

3 Fix
-----

The keepers were removed. The master and slave nodes are now dynamic for at
most one clock period, and rst discharges the masters directly, so standby
still holds every node statically. The reset is taken from the slave nodes
through a NOR and two inverters, which removes three gates from the loop. The
pulse width is now 196 ps at typical and 257 ps at the slow corner.
