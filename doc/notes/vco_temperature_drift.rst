Ring Drift Set by the PMOS Threshold
====================================

1 Failure
---------

With standard-Vt PMOS inverters (pfet_01v8, L 0.15 um) the ring ran 22 %
faster at 125 C than at -40 C at a fixed band and control voltage, against a
10 % limit. With low-Vt PMOS (pfet_01v8_lvt, L 0.35 um) alone it ran 11 %
slower.

2 Cause
-------

The standard-Vt PMOS has a threshold near 1 V, so with the tail drops its
overdrive is small and its threshold falls faster with temperature than its
mobility. The low-Vt PMOS is limited by mobility instead. Both add to the 8.5 %
fall of the res_high_po-derived bias current from -40 to 125 C.

3 Fix
-----

Each inverter has both PMOS flavours in parallel (16 um standard-Vt and 36 um
low-Vt). With the bias cell in the bench, the drift at 0.85 V is now -4.4 to
+3.8 % over the bands at typical. The slow and fast corners lean to either
side (up to +10.1 % and -8.8 % at the ends of the range), and stay within
5.4 % in the bands where the loop locks.
