Fitted-Oscillator Runs Limited by Their Largest Step
===================================================

1 Failure
---------

The loop bench took 32 to 37 minutes a corner in CI, and its runs on the
fitted oscillator were the longest part of it. loop_settle at typical (7 us)
took 183594 time points and 16 minutes on a shared machine, and each 16 us
calibration run about twice as long.

2 Cause
-------

These runs were limited to a step of 50 ps, so at least 140000 of the time
points came from the limit alone. Where the ring and the divider are replaced
by the fitted oscillator and the behavioural counter, no node moves fast
between the reference edges. The PFD, pump and calibration filter switch only
at the reference and fb edges, and the solver shortens the step there by its
own error control.

3 Fix
-----

The largest step of the fitted-oscillator runs is 250 ps. The deck of
loop_settle at typical was run again unchanged except for that step, and the
figures are compared in the table below.

==================  ===========  ===========  ===========
Figure              50 ps        250 ps       1 ns
==================  ===========  ===========  ===========
Time points         183594       84306        67733
CPU time            not taken    470 s        383 s
lock_time_us        2.1801       2.1801       2.1801
Static error        6.704 ps     6.687 ps     6.556 ps
Overshoot           -232.3 ps    -232.8 ps    -232.8 ps
==================  ===========  ===========  ===========

The static error moved by 0.02 ps at 250 ps and by 0.15 ps at 1 ns, which is
5 % of the on-time difference of one trim code (about 3 ps). 250 ps is kept
because the calibration runs resolve single codes. The runs with every block
on transistors keep 50 steps an oscillator cycle.
