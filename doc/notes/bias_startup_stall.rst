Bias Start-up Stall at 125 C
============================

1 Failure
---------

At the slow corner and 125 C, start-up took 1.3 to 1.4 us. For about 0.4 us the
core current stayed near 20 % of its final value, with vg steady at 1.25 V.

2 Cause
-------

The kick released at about 20 % of the core current, when va was only 0.28 V.
The amplifier's LVT input pair was then below its threshold, so it could not
pull vg down, and its tail current from vbn was small. vcasp was also high
because its diode current came from vbn.

3 Fix
-----

An LVT detector on va holds the kick until va is above its threshold, which
tracks the amplifier pair's. An en-gated floor current in the amplifier tail
and the fixed sink on vcasp keep the amplifier and the cascodes working before
vbn is up. Start-up at the slow corner and 125 C is now 0.66 us.
