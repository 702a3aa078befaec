vref Follower Underdamped when Unloaded
=======================================

1 Failure
---------

With the preset switch open, the vref follower's output impedance peaked at
four times its DC value near 50 MHz.

2 Cause
-------

The follower's PMOS loads used the mirror fingers (W 40 um, L 3 um), which put
about 2 pF on the mirror node. That pole sat below the follower's unity gain,
which is very high with only 10 fF on vref.

3 Fix
-----

The loads are now W 8 um and L 1 um, and 1.8 pF of MIM on vref sets the
follower's dominant pole. Its phase margin with 10 fF of external load is 74 to
78 degrees.
