Whole Loop on Transistors Too Slow for One Run
==============================================

1 Failure
---------

The closed loop as one transient with every block on transistors (``make
loop-whole``, typical corner, 5.5 us asked) was stopped by a two-hour limit
before it finished. A profile of its first 0.16 us took 156 s of CPU with 8127
accepted and 3072 rejected time points, so the 7 us that the settling figures
need would take about 1.9 hours at one corner. Without device bypass the ten
cycles of loop_check (0.23 us) took 181 s, which again gives about 1.5 hours
for 7 us.

2 Cause
-------

The loop holds about 930 MOSFETs, and the ring and the divider switch at the
oscillator rate, which sets a step of about 30 ps over the whole run. The
divider's four 2/3 cells and their kit gates take about half of the CPU time.
The XSPICE bridges of the cosimulated modulator also hold the transient's
truncation error control at trtol = 1 (ngspice prints "Reducing trtol to 1"),
which adds time points. Device bypass with the KLU solver ran about 40 % faster
in that profile, but it moved the operating point (loop_device_bypass.rst) and
is not used. Looser tolerances made the run slower.

3 Fix
-----

The loop bench is split as the specification allows, and every figure names
its run. loop_settle runs the transistor loop with the ring, divider and output
buffer replaced by an oscillator fitted to this corner's block runs and a
behavioural counter, and gives lock_time_us and static_phase_error_ps.
loop_check runs ten reference cycles with every block on transistors, started in
lock with 0.5 ns of phase error, and gives the count, the sign of the correction
and the power. ``make loop-whole`` keeps the single transient for a longer
check outside CI.
