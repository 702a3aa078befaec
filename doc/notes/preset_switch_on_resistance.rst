Preset Switch On Resistance Near Mid-Rail
=========================================

1 Failure
---------

The first sizing of the preset switch (standard-threshold NMOS W 2 um and PMOS
W 4 um, L 0.3 um) reached 14 kOhm at typical and 16 kOhm at the slow corner,
and C1 took 9.1 us to settle at the slow corner, against 10 us allowed. At the
slow process and -40 C a pair five times as wide still reached 32 kOhm.

2 Cause
-------

With both terminals near 0.85 V, each device has about 0.9 V of gate drive,
and its threshold is raised by a source 0.85 V away from its bulk. A
standard-threshold pair is then close to cut-off, and more so at the slow
process and -40 C.

3 Fix
-----

The pair is now low-threshold (nfet_01v8_lvt W 4 um L 0.3 um, pfet_01v8_lvt
W 8 um L 0.35 um). The on resistance is at most 1.72 kOhm, settling takes at
most 4.44 us, and the worst leakage in lock is 0.30 nA at the fast process,
125 C and 1.71 V, under the 1.6 nA that 2 ps of static phase error allows.
