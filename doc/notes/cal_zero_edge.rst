Calibration Swap Inside a Pulse
===============================

1 Failure
---------

At the slow corner the calibration bench resolved only 0.5 ps, against
0.05 ps at typical. At 0.2 ps, chop low gave 12 of 16 correct decisions and
chop high 13 of 16, both short of the sign that delta set.

2 Cause
-------

zero fell 0.3 ns after a reference edge, as a flip-flop would drive it, and
through the buffer, the NAND2 and the two inverters the pass gates changed
over while the UP and DN pulses of that cycle were high. The path that moved
from UP to DN lost part of one pulse, a step of up to 0.7 mV on its average,
and 2.5 us later (1.8 tau at the slow corner) enough of it was left to outweigh
a 0.2 ps difference.

3 Fix
-----

The logic changes chop and zero on the falling edge of ref_clk, 10 ns away
from the pulses, and the bench does the same. A change that still cuts a pulse
is harmless once the plan's 8 tau have passed. With zero on the falling edge
the slow corner gives 16 of 16 at 0.2 ps.
