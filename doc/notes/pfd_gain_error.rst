PFD Width Error With a 1 ns Phase Difference
============================================

1 Failure
---------

With fb 1 ns late, the up pulse was 1019 ps wider than the dn pulse at the
typical corner (benches/pfd.sp), where 1000 ps is expected.

2 Cause
-------

The flip-flop output q fed both output paths, about 15 fF, from an inverter of
0.65/1.3 um. It was still rising when the reset came, so the flip-flop set last
was cleared from about 1.5 V and its pulse ended early. A pulse set long
before the reset was cleared from the rail, and the difference depended on
which input came last.

3 Fix
-----

The q inverter was widened (now 3/6 um), so q reaches the rail before the
reset arrives. The difference is now 1001.5 ps at typical and at most
1002.1 ps at any corner run.
