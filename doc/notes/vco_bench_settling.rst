Band Table Read Before the Ring Settled
=======================================

1 Failure
---------

Measurement windows that started 4 to 6 ns plus two periods into each run read
0.6 to 2.3 % fast against the last ten periods of a 60 ns run of the same band,
and the error differed between adjacent codes by up to 0.2 %, about a tenth of
a band step.

2 Cause
-------

Each run starts from the balanced operating point. When the ring starts, the
tail nodes move to their oscillating level, couple into vbn through the tails'
gate-drain capacitance, and the PMOS tail node drifts with a time constant of
about 6 ns because the two tails in series leave it at high impedance. A
stronger PMOS tail settled it faster but moved the buffer's duty cycle to 43 %
and shrank the range, so it was not kept.

3 Fix
-----

The three measured periods start 10 ns plus three periods after the start of
each run, where the reading is within 0.25 % of the settled frequency and the
band step within 0.05 %.
