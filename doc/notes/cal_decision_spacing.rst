Calibration Decisions Correlated by Loop Wander
===============================================

1 Failure
---------

In the first calibration runs in lock (runs cal_plus and cal_minus of the loop
bench, fitted oscillator, modulator running), decisions four reference cycles
apart came in long runs of the same value, and with the trim near balance the
count of ones over 16 decisions moved between runs by much more than a binomial
spread would give.

2 Cause
-------

The difference of the two averages wanders by about 1 mV over a few
microseconds, because the loop's phase moves with the modulator's low-frequency
content and the on-times follow it. Decisions 80 ns apart see the same part of
that wander, so 16 of them count as far fewer independent samples.

3 Fix
-----

The loop bench spaces its decisions 25 reference cycles (0.5 us) apart. The
calibration logic must space its decisions at least as far, which replaces the
four-cycle spacing of the plan. The logic bench that tests this is not built
yet, and the rule stands in signoff/pending.
