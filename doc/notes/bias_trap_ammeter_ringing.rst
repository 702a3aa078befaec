Trap Ringing on Bench Ammeter Currents
======================================

1 Failure
---------

At the slow corner and -40 C the bias bench read that ibias_cp never settled
within its 3 us window, although every node voltage had settled. The ibias_cp sample alternated between
14.64 and 15.03 uA from one time point to the next, and a measure at a fixed
time disagreed with the vector by 1.3 %.

2 Cause
-------

With trap integration, the branch current of the 0 V ammeter in front of the
diode load rings from step to step. The node voltages do not.

3 Fix
-----

The transient of benches/bias.sp runs with Gear integration. The other
analyses of the bench are not affected.
