Calibration Comparator Reset Level
==================================

1 Failure
---------

After the fourth preamplifier stage was added, the comparator bench tripped
at -161 uV at the typical corner with no mismatch.

2 Cause
-------

The coupling capacitors behind each stage were reset to vdd, which left the
open reset switches with no drain-source voltage in hold. The ramp starts
150 uV below the trip point, and with a gain of 5000 the later stages
saturated and pushed their stored nodes up to 0.2 V above vdd. There the
PMOS reset switches and their drain junctions conducted and removed stored
charge, so the offset that had been stored was lost by the time the ramp
reached zero.

3 Fix
-----

All eight stored nodes are reset to vrst, 2/3 of vdd from a divider of three
res_high_po units with 2 pF on its tap. A saturated stage now moves a stored
node by 0.55 V either way, which stays below vdd and above the point where the
next stage cuts off, and no junction conducts. The trip point is now +0.9 uV,
and a 5 mV overload between two ramps moves it by 2 uV.
