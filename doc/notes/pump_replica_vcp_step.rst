Replica Loop Moved the Pump Current on vcp Steps
================================================

1 Failure
---------

The first charge pump had the replica loop's 1.85 pF compensation capacitor
from the replica node to vss. In a development transient at typical, a 20 mV
step on vcp changed the UP current by 2 uA (12 %) for about 100 ns. In
fractional-N lock vcp steps by several millivolts every reference cycle, so the
pump current would have followed the modulator.

2 Cause
-------

The replica node has to follow vcp, and the charge for its capacitor came from
an imbalance of the replica currents. The error amplifier made that imbalance
by moving pbias, which the main source shares with the replica, so four times
the replica's charging current (the ratio of the output branch to the replica
at that time) appeared in the output current.

3 Fix
-----

The capacitor now runs from the replica node to vcp. The replica node moves
with vcp at once and the loop only removes the small residual error. The same
20 mV step now moves the UP current by about 0.1 uA.
