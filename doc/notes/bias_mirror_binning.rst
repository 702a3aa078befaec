Mirror Ratio Error from Model Binning
=====================================

1 Failure
---------

A reference branch of two 1 uA fingers (W 4 um, nf 2) carried 2.78 uA, so vref
came out at 1.19 V instead of 0.85 V. At the same gate voltage a single finger
(W 2 um) carried 1.24 uA and every device of four fingers or more carried
0.984 uA a finger.

2 Cause
-------

ngspice picks the kit's pfet_01v8_lvt model bin from the total width, with bin
edges at 1, 3, 5 and 7 um, so devices that differ only in nf fall into
different bins. L 2 um also sits on a length bin edge.

3 Fix
-----

Every mirror device in the bias cell has a total width of 7 um or more (four
fingers or more), and every length sits inside a bin (L 3, 0.75 and 1.5 um).
The same rule holds for any finger ratio in other cells.
