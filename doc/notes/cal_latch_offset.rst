Calibration Comparator Latch Offset
===================================

1 Failure
---------

With three preamplifier stages (gain about 690) the comparator bench at the
typical corner with 8 mismatch samples gave trip points from -19 to +67 uV.
In two samples the decisions near the trip alternated between high and low
over a band of about 20 uV instead of changing once.

2 Cause
-------

The StrongARM latch (input pair 2/0.3, cross-coupled pairs 1/0.15) had offsets
of up to 63 mV in a latch-alone run with mismatch, because its inputs sit high
and the small cross-coupled devices set most of the offset. Near its own trip
point a latch also decides on the simulator's numerical noise over a few
millivolts. Divided by 690, both effects reach tens of microvolts at the input.

3 Fix
-----

A fourth stage, the same as the second and third, raises the gain ahead of the
latch to about 5000. The latch input pair is now 4/1 and the cross-coupled
pairs 2/0.5, which brings the latch offset under 20 mV in the same
latch-alone run. Over the same 8
samples the trip point is now within 4 uV of zero and every ramp changes the
decision exactly once.
