DN Current Low at Fast Process and 125 C
========================================

1 Failure
---------

At fast process, 125 C and 1.71 V the DN current at code 32 was 6 % below the
UP current in a development DC sweep, and it rose by 4 % from 0.35 V to 1.3 V.
After a trim at 0.85 V the mismatch would still have been 2.1 % at 0.35 V and
1.8 % at 1.3 V, past the specification's 2 % at one end.

2 Cause
-------

With DN alone on, the source current is steered into the dump node. The buffer
that holds the dump node at vcp had 4 uA tails, so it could not sink the 16 uA,
and the dump node rose to within 70 mV of vdd. The low-Vt PMOS halves of the
off transmission gates between the dump side and vcp were then left with almost
no gate overdrive and leaked into vcp at 125 C.

3 Fix
-----

Both buffer tails were raised to 20 uA, so the dump node stays within about
0.2 V of vcp with either current alone. The mismatch at code 32 at that
crossing fell to 0.1 %, and the pump bench at that crossing gives 0.17 to
0.35 % after trim over four mismatch samples.
