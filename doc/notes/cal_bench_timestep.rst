Calibration Bench Time Step
===========================

1 Failure
---------

The calibration bench with ngspice's default tolerances read 200 uV between
the two averages for a 5 ps on-time difference, where a run with 5 ps steps
gives 456 uV.

2 Cause
-------

Each average integrates a 0.4 ns pulse every 20 ns. With the default reltol
of 1e-3 the run took fewer than four time points a reference period, and the
error in the area of each pulse was a large part of 5 ps. The two paths then
differed by where the steps fell on their edges as much as by pulse width.

3 Fix
-----

The bench sets reltol to 1e-4, which reads 471 uV against the 456 uV of the
5 ps run and takes about 11 s for each microsecond at typical. Any bench that
averages or integrates the pump pulses needs the same care.
