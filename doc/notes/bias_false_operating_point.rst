Bias Core Held at a False Operating Point
=========================================

1 Failure
---------

With equal mirror fingers in the two core branches, the DC sweep of the vref
output impedance at the slow corner and -40 C converged to a state with
ibias_cp at 8.2 uA instead of 14.8 uA. Both emitter nodes sat at 0.649 V, with
no current in R1 and the PNPs off.

2 Cause
-------

With equal branch currents and the PNPs off, each branch is only R2 to vss, so
va equals vb at any current. The amplifier then sees no error, and the kick had
already released at a small fraction of the core current. At -40 C this neutral
range reached at least 55 % of the nominal current.

3 Fix
-----

Branch b has 18 fingers against 20 in branch a, so vb sits 5 to 70 mV below va
wherever the PNPs are off, and the amplifier always drives the current up
towards the operating point. The emitter ratio was raised from 8 to 9 to keep
the temperature coefficient flat with the unequal branches. A sweep of vg with
the loop opened now shows a single crossing of vb - va at all nine process and
temperature points and at the fast, hot, 1.71 V point.
