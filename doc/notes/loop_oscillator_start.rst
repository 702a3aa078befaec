Oscillator Block Run Did Not Converge
=====================================

1 Failure
---------

The loop bench's first oscillator runs (bias, ring, divider and output buffer
at a fixed control voltage) failed in the operating point, so no transient
was run.

2 Cause
-------

With the ring enabled from time zero the operating point has to solve a ring
whose only equilibrium is its unstable middle point, together with the bias
block and the divider, and the Newton iteration did not converge.

3 Fix
-----

The ring's enable is held low through the operating point and rises at 1 ns
(ring_en). The ring then starts from a defined state, and the frequency is
read after 25 ns.
