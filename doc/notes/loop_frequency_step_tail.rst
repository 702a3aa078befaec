Frequency Step: Model Tail Slower than the Loop
===============================================

1 Failure
---------

model_frequency_step compares the model's response to C8's reference-period
step with the fitted-oscillator loop's (run loop_step). It read 22.7 % at slow
in the clean CI run of a3ecdb7, over the 20 % row, and 9.0 % at typical. The
peaks agree, so the figure is set by the settling time.

2 First Cause Found
-------------------

The fitted oscillator held three runs, the run nearest to 720 MHz and the runs
0.1 V either side, and interpolated linearly between them. One run's frequency
spreads by about 0.15 % from run to run, as much as 3 mV of control voltage.
At typical the slope above the lock point was 329 MHz/V against a local
353 MHz/V and the model's 352.9 MHz/V, so the loop steps ran with about 7 %
less gain than the model. At slow two runs 1.2 mV apart read 719.7 and
722.0 MHz.

The presets now come from a least-squares quadratic through five runs, 0.04
and 0.1 V either side of the first voltage, and the fitted oscillator holds the
quadratic's values (doc/pll.rst section 3.1). The fit's residual was 0.06 % at
typical and 0.07 % at slow.

3 Figures After the Fix
-----------------------

The figures are given in the table below. Typical comes from ``python3
benches/loop.py --corner typical --no-cal`` and slow from ``signoff sim
signoff/pll.toml loop --corner slow``, both on the schematic with the
quadratic fit, before the CI run named in doc/ci_time.rst.

=============================  ==========  ==========
Figure                         Typical     Slow
=============================  ==========  ==========
Peak, model                    1776 ps     2067 ps
Peak, loop_step                1760 ps     2071 ps
Settling, model                3.13 us     4.08 us
Settling, loop_step            2.83 us     3.31 us
frequency_step_error_pct       10.5        23.4
phase_step_error_pct           0.73        1.81
=============================  ==========  ==========

The fix moved the phase step closer (2.32 to 0.73 % at typical) but left the
frequency step as it was, so the slope was not the cause of its miss.

4 Open Point
------------

From 2 to 4 us after the step at slow the model's response decays with a time
constant of about 1.3 us, near R1 C1 at that corner (1.6 us), and the loop's
with about 0.76 us. The loop's response then passes zero and reaches -74 ps at
5 us, while the model's is still 101 ps. Both are still moving when the last
64 cycles are averaged for the final value, so that average holds part of the
tail. The next steps are to compare the control voltage of loop_step with the
model's through the step, which separates the integral path from the phase
measure, and to run the step for longer than 5 us in both. The row stays listed
in signoff/pending until then.
