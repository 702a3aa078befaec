Bias Start-up Held Off by the Cascode Bias
==========================================

1 Failure
---------

In the first transient of the bias bench at the typical corner, the start-up
kick pulled the mirror gate vg to 0 V, but ibias_cp stayed at a few nA. The
cascode gate vcasp stayed at 1.78 V, 20 mV below vdd.

2 Cause
-------

The cascode bias diode took its current from an NMOS mirror of vbn, and vbn is
fed by the core. With the core off, vcasp sat near vdd, every cascode was off,
and the core could not conduct however low vg went.

3 Fix
-----

A second kick device pulls vcasp low while the start signal is high. A weak
en-gated NMOS stack also sinks a fixed current from the cascode diode, so vcasp
is near its working value before vbn is up.
